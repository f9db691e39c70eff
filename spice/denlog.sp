.subckt denlog VDD VSS VREF CODE0 CODE1 CODE2 CODE3 CODE4 EN PD TRACK TEST STROBE WL TBUS
+ VDDT TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 SEQSTROBE
xcore TOP T1 WL FOOT S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 VSS_CORE denlog_core
xtrack VREF_FAR TOP TOP TOP T1 T1 T1 TRACK PD READY VDD VSS denlog_track
xdecode CODE0 CODE1 CODE2 CODE3 CODE4 TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ TEST EN PD TRACK READY S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 FOOT HOLD VDD VSS denlog_decode
xout WL HOLD VSS denlog_out
xtest WL TBUS TEST SEQSTROBE STROBE VDDT VDD VSS denlog_test
xwires VREF VREF_FAR WL S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 FOOT HOLD VSS_CORE VSS denlog_wires
.ends
