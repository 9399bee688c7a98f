namespace eval ludel::layout {}
