* RF paths written for the tests, in the form that kiemat.pex writes. By hand at 27 C:
* rfin_cs 0.2 + 0.3 = 0.5, cs_base 0.1 + 0.25 = 0.35, lp_base 0.4 || 0.4 + 0.25 = 0.45, lp_c1 0.6 || 0.3 = 0.2,
* q1_le 0.15, q2_cout 0.7 and cout_rfout 0.25. VSS__5 reaches the pin through 0.3 || 0.6 = 0.2, so c1_return
* 0.1 + 0.2 = 0.3, le_return 0.05 + 0.2 = 0.25, cdec_return 0.8 || 0.8 + 0.2 = 0.6 and c2_return 1 + 0.2 = 1.2
.subckt lna RFIN RFOUT VCC VSS
XQ1 mid__1 base1__1 e1__1 VSS npn13G2 Nx=10
XQ2 out__1 b2__1 mid__2 VSS npn13G2 Nx=10
XLE e1__2 VSS__1 VSS inductor2 w=6u s=2.1u d=100.068u nr_r=3 shunt=0
XCS RFIN__1 base1__2 cap_cmim w=23.3u l=23.3u m=1
XLP base1__3 vb1__1 VSS inductor2 w=8u s=2.1u d=170.078u nr_r=4 shunt=0
XC1 vb1__2 VSS__2 cap_cmim w=60u l=60u m=1
XCOUT out__2 RFOUT__1 cap_cmim w=13.8u l=13.8u m=1
XC2 vcas__1 VSS__3 cap_cmim w=45u l=45u m=1
XCDEC dec__1 VSS__4 cap_cmim w=72u l=72u m=1
Rsub_LE_m LE_sub_m VSS 7.6k
Rpex1 RFIN RFIN__2 0.2 tc1=0.0038
Rpex2 RFIN__2 RFIN__1 0.3
Rpex3 base1__2 base1__4 0.1
Rpex4 base1__3 base1__4 0.4 tc1=0.0035
Rpex5 base1__3 base1__4 0.4 tc1=0.0035
Rpex6 base1__4 base1__1 0.25
Rpex7 vb1__1 vb1__2 0.6
Rpex8 vb1__1 vb1__2 0.3
Rpex9 VSS__5 VSS 0.3 tc1=0.0035
Rpex10 VSS__5 VSS 0.6
Rpex11 VSS__2 VSS__5 0.1
Rpex12 VSS__1 VSS__5 0.05 tc1=0.0034
Rpex13 VSS__4 VSS__5 0.8
Rpex14 VSS__4 VSS__5 0.8
Rpex15 VSS__3 VSS__5 1
Rpex16 e1__1 e1__2 0.15 tc1=0.0035
Rpex17 out__1 out__2 0.7 tc1=0.0037
Rpex18 RFOUT__1 RFOUT 0.25 tc1=0.0038
Cpex1 VSS__1 VSS 1f
.ends lna
