* sar_dac stand-in for the linearity bench's hand check: ideal capacitors, values in fF.
* Written by tests/cases/dac_linearity/stand_in.py.
.subckt sar_dac TOPP TOPN P_UP[8] P_UP[7] P_UP[6] P_UP[5] P_UP[4] P_UP[3] P_UP[2] P_UP[1] P_UP[0] P_DOWN[8] P_DOWN[7] P_DOWN[6] P_DOWN[5] P_DOWN[4] P_DOWN[3] P_DOWN[2] P_DOWN[1] P_DOWN[0] TRACK VREFP VREFN VCM VDD VSS
E0U up0 VSS P_UP[0] VSS 1
E0D down0 VSS P_DOWN[0] VSS 1
E0UB upb0 VSS VDD P_UP[0] 1
E0DB downb0 VSS VDD P_DOWN[0] 1
E0B moved0 VSS poly(2) P_UP[0] VSS P_DOWN[0] VSS 0 1 1
E0I held0 VSS VDD moved0 1
E1U up1 VSS P_UP[1] VSS 1
E1D down1 VSS P_DOWN[1] VSS 1
E1UB upb1 VSS VDD P_UP[1] 1
E1DB downb1 VSS VDD P_DOWN[1] 1
E1B moved1 VSS poly(2) P_UP[1] VSS P_DOWN[1] VSS 0 1 1
E1I held1 VSS VDD moved1 1
E2U up2 VSS P_UP[2] VSS 1
E2D down2 VSS P_DOWN[2] VSS 1
E2UB upb2 VSS VDD P_UP[2] 1
E2DB downb2 VSS VDD P_DOWN[2] 1
E2B moved2 VSS poly(2) P_UP[2] VSS P_DOWN[2] VSS 0 1 1
E2I held2 VSS VDD moved2 1
E3U up3 VSS P_UP[3] VSS 1
E3D down3 VSS P_DOWN[3] VSS 1
E3UB upb3 VSS VDD P_UP[3] 1
E3DB downb3 VSS VDD P_DOWN[3] 1
E3B moved3 VSS poly(2) P_UP[3] VSS P_DOWN[3] VSS 0 1 1
E3I held3 VSS VDD moved3 1
E4U up4 VSS P_UP[4] VSS 1
E4D down4 VSS P_DOWN[4] VSS 1
E4UB upb4 VSS VDD P_UP[4] 1
E4DB downb4 VSS VDD P_DOWN[4] 1
E4B moved4 VSS poly(2) P_UP[4] VSS P_DOWN[4] VSS 0 1 1
E4I held4 VSS VDD moved4 1
E5U up5 VSS P_UP[5] VSS 1
E5D down5 VSS P_DOWN[5] VSS 1
E5UB upb5 VSS VDD P_UP[5] 1
E5DB downb5 VSS VDD P_DOWN[5] 1
E5B moved5 VSS poly(2) P_UP[5] VSS P_DOWN[5] VSS 0 1 1
E5I held5 VSS VDD moved5 1
E6U up6 VSS P_UP[6] VSS 1
E6D down6 VSS P_DOWN[6] VSS 1
E6UB upb6 VSS VDD P_UP[6] 1
E6DB downb6 VSS VDD P_DOWN[6] 1
E6B moved6 VSS poly(2) P_UP[6] VSS P_DOWN[6] VSS 0 1 1
E6I held6 VSS VDD moved6 1
E7U up7 VSS P_UP[7] VSS 1
E7D down7 VSS P_DOWN[7] VSS 1
E7UB upb7 VSS VDD P_UP[7] 1
E7DB downb7 VSS VDD P_DOWN[7] 1
E7B moved7 VSS poly(2) P_UP[7] VSS P_DOWN[7] VSS 0 1 1
E7I held7 VSS VDD moved7 1
E8U up8 VSS P_UP[8] VSS 1
E8D down8 VSS P_DOWN[8] VSS 1
E8UB upb8 VSS VDD P_UP[8] 1
E8DB downb8 VSS VDD P_DOWN[8] 1
E8B moved8 VSS poly(2) P_UP[8] VSS P_DOWN[8] VSS 0 1 1
E8I held8 VSS VDD moved8 1
CP8 TOPP BP8 313.0f
CP7 TOPP BP7 157.5f
CP6 TOPP BP6 78.1f
CP5 TOPP BP5 39.6f
CP4 TOPP BP4 19.4f
CP3 TOPP BP3 9.9f
CP2 LSBP BP2 39.0f
CP1 LSBP BP1 19.8f
CP0 LSBP BP0 9.7f
CSP LSBP TOPP 10.3f
CPP LSBP VSS 0.75f
CRP LSBP VREFP 0.1f
CTP TOPP VSS 20f
CUP TOPP VREFP 0.5f
XTP LSBP TRACK VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CXP1 BP1 TOPP 0.3f
CBP0 BP0 VSS 4.0f
XHP0 BP0 upb0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP0 BP0 down0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP0 BP0 held0 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP0 BP0 moved0 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP1 BP1 VSS 4.0f
XHP1 BP1 upb1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP1 BP1 down1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP1 BP1 held1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP1 BP1 moved1 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP2 BP2 VSS 4.0f
XHP2 BP2 upb2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP2 BP2 down2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP2 BP2 held2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP2 BP2 moved2 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP3 BP3 VSS 4.0f
XHP3 BP3 upb3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP3 BP3 down3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP3 BP3 held3 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP3 BP3 moved3 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP4 BP4 VSS 4.0f
XHP4 BP4 upb4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP4 BP4 down4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP4 BP4 held4 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP4 BP4 moved4 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP5 BP5 VSS 4.0f
XHP5 BP5 upb5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP5 BP5 down5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP5 BP5 held5 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP5 BP5 moved5 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP6 BP6 VSS 4.0f
XHP6 BP6 upb6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP6 BP6 down6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP6 BP6 held6 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP6 BP6 moved6 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP7 BP7 VSS 4.0f
XHP7 BP7 upb7 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP7 BP7 down7 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP7 BP7 held7 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP7 BP7 moved7 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBP8 BP8 VSS 4.0f
XHP8 BP8 upb8 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLP8 BP8 down8 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNP8 BP8 held8 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPP8 BP8 moved8 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CN8 TOPN BN8 315.2f
CN7 TOPN BN7 156.1f
CN6 TOPN BN6 78.9f
CN5 TOPN BN5 39.1f
CN4 TOPN BN4 19.8f
CN3 TOPN BN3 9.6f
CN2 LSBN BN2 39.4f
CN1 LSBN BN1 19.5f
CN0 LSBN BN0 9.9f
CSN LSBN TOPN 9.6f
CPN LSBN VSS 1.1f
CRN LSBN VREFP 0.2f
CTN TOPN VSS 17.7f
CUN TOPN VREFP 0.3f
XTN LSBN TRACK VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CXN2 BN2 TOPN 0.2f
CXN0 BN0 TOPN 0.1f
CBN0 BN0 VSS 4.0f
XHN0 BN0 downb0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN0 BN0 up0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN0 BN0 held0 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN0 BN0 moved0 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN1 BN1 VSS 4.0f
XHN1 BN1 downb1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN1 BN1 up1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN1 BN1 held1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN1 BN1 moved1 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN2 BN2 VSS 4.0f
XHN2 BN2 downb2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN2 BN2 up2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN2 BN2 held2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN2 BN2 moved2 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN3 BN3 VSS 4.0f
XHN3 BN3 downb3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN3 BN3 up3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN3 BN3 held3 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN3 BN3 moved3 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN4 BN4 VSS 4.0f
XHN4 BN4 downb4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN4 BN4 up4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN4 BN4 held4 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN4 BN4 moved4 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN5 BN5 VSS 4.0f
XHN5 BN5 downb5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN5 BN5 up5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN5 BN5 held5 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN5 BN5 moved5 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN6 BN6 VSS 4.0f
XHN6 BN6 downb6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN6 BN6 up6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN6 BN6 held6 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN6 BN6 moved6 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN7 BN7 VSS 4.0f
XHN7 BN7 downb7 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN7 BN7 up7 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN7 BN7 held7 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN7 BN7 moved7 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
CBN8 BN8 VSS 4.0f
XHN8 BN8 downb8 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLN8 BN8 up8 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNN8 BN8 held8 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMPN8 BN8 moved8 VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
