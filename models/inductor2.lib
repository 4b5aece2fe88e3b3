* inductor2: lumped pi model of the SG13G2 inductor2 PCell, same formulas as kiemat/spiral.py
*
* d is the inner diameter that the kit's LVS deck reports, not the PCell's d; it is converted
* back below. shunt=0 drops the oxide and substrate branches for netlists that carry them as
* elements. The series R is held at freq. Its tc1 carries it from 27 C, ngspice's default TNOM,
* to the simulation temperature, so a deck must leave tnom at 27.
*
* Sources, by title and section:
*   SG13G2 Process Specification: 1.1 (dielectric constants, field oxide, ILD0), 1.2 (27 C),
*     2.13 (RSTM1, RSTM2, TC1RSTM1, TC1RSTM2, RSBLK), 2.14 (RTV2), 2.16 (thicknesses),
*     2.17 (CATOPMET2)
*   Mohan et al., Simple accurate expressions for planar spiral inductances (current sheet,
*     octagon coefficients)
*   Yue and Wong, Physical modeling of spiral inductors on silicon (skin depth, Cox, Rsub, Csub,
*     underpass overlap)
*   Kuhn and Ibrahim, Analysis of current crowding effects in multiturn spiral inductors

.subckt inductor2 p m sub w=8u s=2.1u d=160.052u nr_r=3 shunt=1 freq=2.44g crowding=0.1

* process
.param rstm2=0.011 rstm1=0.018 tctm2=3.8e-3 tctm1=3.7e-3
.param ttm2=3.0e-6 ttm1=2.0e-6 rtv2=1.1 ctm2tm1=13e-6
.param epsox=4.1 epssi=11.9 rhosub=0.5
.param pi=3.141592653589793
.param mu0={4e-7*pi} eps0=8.854187817e-12
.param oxtm1={400e-9*4.1/3.95 + 620e-9 + 420e-9 + 4*540e-9 + 4*490e-9 + 850e-9}
.param oxtm2={oxtm1 + 2000e-9 + 2800e-9}

* drawn values in um
.param wu={w*1e6} su={s*1e6} ddeck={d*1e6}
.param pitch={su + wu + 0.01}

* deck d back to PCell d
* The deck subtracts its measured space, which is s less a few nm where the PCell rounds the
* octagon diagonals to its 5 nm grid. We try the PCell values on its 10 nm grid just below the
* deck value and keep the one whose deck value comes closest. Written out for up to 9 turns.
.func gf(x) {floor(x/0.005 + 0.001)*0.005}
.func nm(x) {floor(x*1000 + 0.5)}
.func halfside(dk) {gf(dk/(2*(1 + sqrt(2))))}
.param dvc={gf(0.4143*wu) + 0.01}
.func step(d0, k) {nm(halfside(d0 + 2*(k + 1)*pitch)) - nm(halfside(d0 + 2*k*pitch))}
.func diagonal(d0, k) {floor((step(d0, k) + nm(su) - nm(dvc))/sqrt(2) + 0.5)}
.func turngap(d0, k) {diagonal(d0, k) + (k < nr_r - 1 ? 0 : 1e9)}
.func deckspace(d0) {min(nm(su), min(min(min(turngap(d0, 0), turngap(d0, 1)),
+ min(turngap(d0, 2), turngap(d0, 3))), min(min(turngap(d0, 4), turngap(d0, 5)),
+ min(turngap(d0, 6), turngap(d0, 7)))))}
.func deckof(d0) {d0 + 2*(nr_r - 1)*(su + 0.01 - deckspace(d0)/1000)}
.param dtop={0.01*floor((ddeck - 2*(nr_r - 1)*0.01)/0.01 + 0.5)}
.func miss(j) {abs(deckof(dtop - 0.01*j) - ddeck)}
.param miss0={miss(0)} miss1={miss(1)} miss2={miss(2)} miss3={miss(3)}
.param miss4={miss(4)} miss5={miss(5)} miss6={miss(6)} miss7={miss(7)}
.param least={min(min(min(miss0, miss1), min(miss2, miss3)), min(min(miss4, miss5), min(miss6, miss7)))}
.param din={dtop - 0.01*(miss0 == least ? 0 : miss1 == least ? 1 : miss2 == least ? 2
+ : miss3 == least ? 3 : miss4 == least ? 4 : miss5 == least ? 5 : miss6 == least ? 6 : 7)}

* geometry, um
.param dout={din + 2*(nr_r - 1)*pitch + 2*wu}
.param lead={30 + (nr_r - 1)*(wu + su) + wu/2}
.param ltm2={8*(sqrt(2) - 1)*(nr_r*(din + wu) + nr_r*(nr_r - 1)*pitch) + (nr_r == 1 ? 2*lead : 0)}
.param ltm1={nr_r == 1 ? 0 : 2*lead + (nr_r - 1)*(2*sqrt(2)*wu + 2.243*su + 0.04)}
.param landings={nr_r == 1 ? 0 : 2*nr_r}
.param viaside={floor((wu + 0.06)/1.96)}

* L, current sheet for an octagon
.param davg={(din + dout)/2*1e-6}
.param fill={(dout - din)/(dout + din)}
.param lval={mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}

* series R at 27 C at freq, the larger of the skin and the current-crowding factor
.func skin(rho, t) {t/(sqrt(rho/(pi*mu0*freq))*(1 - exp(-t/sqrt(rho/(pi*mu0*freq)))))}
.param fcrit={3.1/(2*pi*mu0)*(w + s)/(w*w)*rstm2}
.param rtop={rstm2*ltm2/wu*max(skin(rstm2*ttm2, ttm2), 1 + crowding*(freq/fcrit)*(freq/fcrit))}
.param rvia={landings == 0 ? 0 : rtv2*landings/(viaside*viaside)}
.param runder={rstm1*ltm1/wu*skin(rstm1*ttm1, ttm1) + rvia}

* Cp, Cox, substrate
.param cp={3*(nr_r - 1)*w*w*ctm2tm1}
.param cox={eps0*epsox*w*1e-6*(ltm2/oxtm2 + ltm1/oxtm1)}
.param area={(ltm2 + ltm1)*wu*1e-12}
.param depth={pi/4*sqrt(2*(sqrt(2) - 1)*dout*dout*1e-12/pi)}
.param csub={area/2*eps0*epssi/depth}
.param rsub={2*rhosub*depth/area}

* series branch
* Plain values with tc1: a value that reads temper makes ngspice build a behavioural source,
* which has no thermal noise. The metals have TC1 only (SG13G2 Process Specification, 2.13).
* One turn has no underpass, and ngspice would set a zero-ohm R2 to 1e-12 ohm, so it is left
* out there.
L1 p n1 {lval}
.if (nr_r == 1)
R1 n1 m {rtop} tc1={tctm2}
.else
R1 n1 n2 {rtop} tc1={tctm2}
R2 n2 m {runder} tc1={tctm1}
.endif
C1 p m {cp}

* oxide and substrate
.if (shunt == 1)
COXP p xp {cox/2}
RSUBP xp sub {rsub}
CSUBP xp sub {csub}
COXM m xm {cox/2}
RSUBM xm sub {rsub}
CSUBM xm sub {csub}
.endif

.ends inductor2
