{{ first_line }}
.subckt lna RFIN RFOUT VCC VSS
{% if q1 or q2 or le or cex or c_sn or r_sn %}
* cascode
{% endif %}
{% if q1 %}
XQ1 mid base1 e1 VSS npn13G2 Nx={{ q1.nx }}
{% endif %}
{% if q2 %}
XQ2 out b2 mid VSS npn13G2 Nx={{ q2.nx }}
{% endif %}
{% if le %}
XLE e1 VSS VSS inductor2 w={{ le.w }} s={{ le.s }} d={{ le.d }} nr_r={{ le.nr_r }}
{% endif %}
{% if cex %}
XCEX e1 base1 cap_cmim w={{ cex.w }} l={{ cex.l }} m=1
{% endif %}
{% if c_sn %}
XCSN e1 sn cap_cmim w={{ c_sn.w }} l={{ c_sn.l }} m=1
{% endif %}
{% if r_sn %}
XRSN sn VSS VSS rppd w={{ r_sn.w }} l={{ r_sn.l }} b={{ r_sn.b }} m=1
{% endif %}
{% if cs or lp or c1 %}
* input match
{% endif %}
{% if cs %}
XCS base1 RFIN cap_cmim w={{ cs.w }} l={{ cs.l }} m=1
{% endif %}
{% if lp %}
XLP base1 vb1 VSS inductor2 w={{ lp.w }} s={{ lp.s }} d={{ lp.d }} nr_r={{ lp.nr_r }}
{% endif %}
{% if c1 %}
XC1 vb1 VSS cap_cmim w={{ c1.w }} l={{ c1.l }} m=1
{% endif %}
{% if lc or ct or r_l or cout %}
* load and output
{% endif %}
{% if lc %}
XLC VCC out VSS inductor2 w={{ lc.w }} s={{ lc.s }} d={{ lc.d }} nr_r={{ lc.nr_r }}
{% endif %}
{% if ct %}
XCT out VSS cap_cmim w={{ ct.w }} l={{ ct.l }} m=1
{% endif %}
{% if r_l %}
XRL VCC out VSS rppd w={{ r_l.w }} l={{ r_l.l }} b={{ r_l.b }} m=1
{% endif %}
{% if cout %}
XCOUT out RFOUT cap_cmim w={{ cout.w }} l={{ cout.l }} m=1
{% endif %}
{% if r_ref or q3 or r_b %}
* Q1 bias
{% endif %}
{% if r_ref %}
XRREF VCC ref VSS rppd w={{ r_ref.w }} l={{ r_ref.l }} b={{ r_ref.b }} m=1
{% endif %}
{% if q3 %}
XQ3 ref ref VSS VSS npn13G2 Nx={{ q3.nx }}
{% endif %}
{% if r_b %}
XRB ref vb1 VSS rppd w={{ r_b.w }} l={{ r_b.l }} b={{ r_b.b }} m=1
{% endif %}
{% if r_m1 or m1 or m2 or q5 or r_cas or c2 or r_b2 %}
* cascode bias
{% endif %}
{% if r_m1 %}
XRM1 VCC m1d VSS rppd w={{ r_m1.w }} l={{ r_m1.l }} b={{ r_m1.b }} m=1
{% endif %}
{% if m1 %}
XM1 m1d m1d VSS VSS sg13_lv_nmos w={{ m1.w }} l={{ m1.l }} ng={{ m1.ng }} m=1
{% endif %}
{% if m2 %}
XM2 m2d m1d VSS VSS sg13_lv_nmos w={{ m2.w }} l={{ m2.l }} ng={{ m2.ng }} m=1
{% endif %}
{% if q5 %}
XQ5 vcas vcas m2d VSS npn13G2 Nx={{ q5.nx }}
{% endif %}
{% if r_cas %}
XRCAS VCC vcas VSS rppd w={{ r_cas.w }} l={{ r_cas.l }} b={{ r_cas.b }} m=1
{% endif %}
{% if c2 %}
XC2 vcas VSS cap_cmim w={{ c2.w }} l={{ c2.l }} m=1
{% endif %}
{% if r_b2 %}
XRB2 vcas b2 VSS rppd w={{ r_b2.w }} l={{ r_b2.l }} b={{ r_b2.b }} m=1
{% endif %}
{% if rdec or cdec %}
* supply decoupling, damped
{% endif %}
{% if rdec %}
XRDEC VCC dec VSS rppd w={{ rdec.w }} l={{ rdec.l }} b={{ rdec.b }} m=1
{% endif %}
{% if cdec %}
XCDEC dec VSS cap_cmim w={{ cdec.w }} l={{ cdec.l }} m=1
{% endif %}
.ends lna
