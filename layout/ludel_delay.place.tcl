# PMOS ROW
set pmos_row {
    XI1P XI7P XI8P XN1PA XN1PB XN2PA XN2PB XN3PA XN3PB XN4PA XN4PB XN5PA XN5PB
    XW1P XW2P XN7PA XN7PB XI2P XI3P XI4P XI5P XN6PA XN6PB XS1P XSWI XSWD
    XD1 XA1 XB1 XB2 XA2 XD2
}

# NMOS ROW
set nmos_row {
    XI1N XI7N XI8N XN1NA XN1NB XN2NA XN2NB XN3NA XN3NB XN4NA XN4NB XN5NA XN5NB
    XW1N XW2N XN7NA XN7NB XI2N XI3N XI4N XI5N XN6NA XN6NB XS1N XAZN XRS1 XRS2
    XTAIL1 XTAIL2 XTAIL3 XTAIL4 XBIAS XTAIL5 XTAIL6 XTAIL7 XTAIL8
}

# Common-centroid group of the current source and its replica
set matched_groups {
    {XD1 XA1 XB1 XB2 XA2 XD2}
}

# The gates of XD1 and XD2 stay on the VDD track, as in the signed-off layout;
# on the rail they would free that track and move every wire of the channel.
set dummy_gates track

# MIM CAPS
# Left edge of each bottom plate in um. Each cap is centred on its two tracks.
set cap_left {
    XCA 26.0
    XC1 38.0
}

# Cap tracks from top to bottom. VSS lies between X and VI, so the kick of Ca
# reaches VI only through Ca itself.
set cap_tracks {X VSS VI}
