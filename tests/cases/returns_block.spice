* Return paths written for the tests. VSS__4 reaches the pin through 1 ohm beside 3 + 6 ohm, so 0.9 ohm;
* then Le 1 + 0.9 = 1.9, C1 4 || 4 + 0.9 = 2.9, C2 4.5 + 0.9 = 5.4 and C_dec 6 || (3 + 1) = 2.4 ohm;
* Lp's foot to C1's top plate is 0.5 ohm
.subckt lna RFIN RFOUT VCC VSS
XLE e1 VSS__1 VSS inductor2 w=6u s=2.1u d=100.068u nr_r=3 shunt=0
XLP base1 vb1 VSS inductor2 w=8u s=2.1u d=170.078u nr_r=4 shunt=0
XC1 vb1__1 VSS__2 cap_cmim w=60u l=60u m=1
XC2 vcas VSS__5 cap_cmim w=45u l=45u m=1
XCDEC dec VSS__3 cap_cmim w=72u l=72u m=1
Rsub_LE_m LE_sub_m VSS 7.6k
Rpex1 VSS__1 VSS__4 1 tc1=0.0035
Rpex2 VSS__4 VSS 1 tc1=0.0035
Rpex3 VSS__2 VSS__4 4
Rpex4 VSS__2 VSS__4 4
Rpex5 VSS__3 VSS 6 tc1=0.0034
Rpex6 VSS__3 VSS__4 3
Rpex7 VSS__5 VSS__4 4.5
Rpex8 vb1 vb1__1 0.5
Cpex1 VSS__1 VSS 1f
.ends lna
