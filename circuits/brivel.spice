* Brivel seventh-order Bessel low-pass filter

.include brivel_bias.spice
.include brivel_vi.spice
.include brivel_s1.spice
.include brivel_bq1.spice
.include brivel_bq2.spice
.include brivel_bq3.spice
.include brivel_buf.spice
.include brivel_trim.spice

.subckt brivel vdd vss inp inn outp outn vc ibias range0 range1 range2 trim0 trim1 trim2 trim3 trim4 trim5 trim6
Xbias vdd vss ibias vbn vbnc vbp vbpc va vtb brivel_bias
Xvi vdd vss inp inn i1p i1n vbn vbnc vbp vbpc va brivel_vi
Xs1 vdd vss i1p i1n i2p i2n vc vbn vbnc vbp vbpc va vtb range0 range1 range2 brivel_s1
Xb1 vdd vss i2p i2n i3p i3n vc vbn vbnc vbp vbpc va vtb range0 range1 range2 brivel_bq1
Xb2 vdd vss i3p i3n i4p i4n vc vbn vbnc vbp vbpc va vtb range0 range1 range2 brivel_bq2
Xb3 vdd vss i4p i4n i5p i5n vc vbn vbnc vbp vbpc va vtb range0 range1 range2 brivel_bq3
Xbuf vdd vss i5p i5n outp outn vbn vbnc vbp vbpc va brivel_buf
Xtrim vdd vss i5p i5n vbnc trim0 trim1 trim2 trim3 trim4 trim5 trim6 brivel_trim
.ends brivel
