# Two row pairs: the logic in the lower, and the first stage, the switches,
# the current source group and the MIM caps in the upper.
set row_pairs {
    {
        pmos {
            XI1P XI7P XI8PA XI8PB XN1PA XN1PB XN2PA XN2PB XN5PA XN5PB XN5PC XN4PA XN4PB
            XW1P XN6PA XN6PB XN6PC XN7PA XN7PB XI2P XI3P XI4P XF1PA XF1PB XF1PC XF2PA XF2PB
            XF3PA XF3PB XF3PC XF4PA XF4PB
        }
        nmos {
            XI1N XI7N XI8NA XI8NB XN1NA XN1NB XN2NA XN2NB XN5NA XN5NB XN5NC XN4NA XN4NB
            XW1N XW1C XN6NA XN6NB XN6NC XN7NA XN7NB XI2N XI3N XI4N XF1NA XF1NB XF1NC XF2NA XF2NB
            XF3NA XF3NB XF3NC XF4NA XF4NB
        }
    }
    {
        pmos {XS1P XSWI XSWD XTC1 XA1 XB1 XB2 XA2 XTC2}
        nmos {XS1N XAZN XRS1 XRS2 XTF1 XBIAS XTF2 XTAIL1 XTAIL2 XTD1 XTAIL3 XTAIL4}
        cap_left {XCA 26.0 XC1 38.0}
        cap_tracks {X VSS VI}
    }
}

# Common-centroid group of the current source and its replica, with the two
# tail copies at its ends
set matched_groups {
    {XTC1 XA1 XB1 XB2 XA2 XTC2}
}
