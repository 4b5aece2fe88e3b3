* One wiring resistor of 0.1 ohm for each RF path, Rpex1 to Rpex11 in the order of kiemat.paths.PATHS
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
Rpex1 RFIN RFIN__1 0.1
Rpex2 base1__2 base1__1 0.1
Rpex3 base1__3 base1__1 0.1
Rpex4 vb1__1 vb1__2 0.1
Rpex5 VSS__2 VSS 0.1
Rpex6 VSS__1 VSS 0.1
Rpex7 e1__1 e1__2 0.1
Rpex8 out__1 out__2 0.1
Rpex9 RFOUT__1 RFOUT 0.1
Rpex10 VSS__4 VSS 0.1
Rpex11 VSS__3 VSS 0.1
.ends lna
