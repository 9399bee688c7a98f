namespace eval ludel::delay {}
