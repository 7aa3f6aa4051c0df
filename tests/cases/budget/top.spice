* Brivel top cell, the sections only

.subckt brivel vdd vss inp inn outp outn vc ibias range0 range1 range2
Xbias vdd vss ibias vbn vbnc vbp vbpc va brivel_bias
Xs1 vdd vss i1p i1n i2p i2n vc vbn vbnc vbp vbpc va range0 range1 range2 brivel_s1
Xb1 vdd vss i2p i2n i3p i3n vc vbn vbnc vbp vbpc va range0 range1 range2 brivel_bq1
Xb2 vdd vss i3p i3n i4p i4n vc vbn vbnc vbp vbpc va range0 range1 range2 brivel_bq2
.ends brivel
