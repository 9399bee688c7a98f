# PMOS ROW
set pmos_row {
    XILDP XSWP
    XDUP1 XP8A XP9 XP8B XDUP2
    XPUN
    XDUP3 XPBA XPIA XPIB XPBB XDUP4
    XPUP
}

# NMOS ROW
set nmos_row {
    XILDN XPDP
    XDUN1 XQ7AD XQ5D XQ6D XQ7BD XQ7BS XQ6S XQ5S XQ7AS XDUN2
    XSWN
    XBP1 XBP2 XBP3 XBP4 XBP5 XENP
}

# Each mirror is one common-centroid group between its two dummies
set matched_groups {
    {XDUN1 XQ7AD XQ5D XQ6D XQ7BD XQ7BS XQ6S XQ5S XQ7AS XDUN2}
    {XDUP1 XP8A XP9 XP8B XDUP2}
    {XDUP3 XPBA XPIA XPIB XPBB XDUP4}
}

set cap_left {}
set cap_tracks {}

# Channel tracks from top to bottom. The switching nets sit at the two edges,
# so the mirror gates IQ4 and PG lie between quiet nets.
set track_order {
    LEAD LEADB SP VD PG N7A N5 N6 N7B IQ4 B1 IBIAS B2 B3 B4 BE PB PULLIN SN LAG
}
