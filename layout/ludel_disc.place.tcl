# One row pair in the order of the gate list, so each NMOS device starts
# under its PMOS partner and nets of one gate can share tracks.
set pmos_row {
    XPBP XPBBP XPAPA XPAPB XMB2PA XMB2PB XMB2PC XM2PA XM2PB XQ2BPA XQ2BPB XQ2BPC
    XQ2PA XQ2PB XRBPA XRBPB XRBPC XRSP XH1P XLDBPA XLDBPB XLDP XLGPA XLGPB XLGPC
}
set nmos_row {
    XPBN XPBBN XPANA XPANB XMB2NA XMB2NB XMB2NC XM2NA XM2NB XQ2BNA XQ2BNB XQ2BNC
    XQ2NA XQ2NB XRBNC XRBNA XRBNB XRSN XH1N XH1C XLDBNA XLDBNB XLDN XLGNA XLGNB XLGNC
}
set matched_groups {}
set cap_left {}
set cap_tracks {}
set share_tracks 1
set align_partners 1
