* The cells of bench model
* orcgain_core
.subckt orcgain_core vdd vss inp inn outp outn ota_ctrl cmfb_ctrl vcmo ibias c1 c1b c2 c2b hold holdb
xota vdd vss inp inn outp outn ota_ctrl ibias vbp vbpc vbnc orcgain_ota
xcmfb vdd vss outp outn cmfb_ctrl vcmo vbp vbpc vbnc c1 c1b c2 c2b hold holdb orcgain_cmfb
C0 outp vss 25f
.ends
