* inductor2: lumped pi model of the SG13G2 inductor2 PCell, same formulas as kiemat/spiral.py
*
* d is the inner diameter that the kit's LVS deck reports, not the PCell's d; it is converted
* back below. shunt=0 drops the oxide and substrate branches for netlists that carry them as
* elements. The series R is held at freq, which must be above 0. Its tc1 carries it from 27 C,
* ngspice's default TNOM, to the simulation temperature, so a deck must leave tnom at 27.
*
* Sources, by title and section:
*   SG13G2 Process Specification: 1.1 (dielectric constants, field oxide, ILD0), 1.2 (27 C),
*     2.13 (RSTM1, RSTM2, TC1RSTM1, TC1RSTM2, RSBLK), 2.14 (RTV2), 2.16 (thicknesses),
*     2.17 (CATOPMET2)
*   Maxwell's formula for the mutual inductance of coaxial circles; Abramowitz and Stegun, Handbook of
*     Mathematical Functions, 17.3.34 and 17.3.36 (K and E)
*   Ruehli, Inductance calculations in a complex integrated circuit environment (GMD of a bar, 0.2235 (w + t))
*   Yue and Wong, Physical modeling of spiral inductors on silicon (skin depth, Cox, Rsub, Csub,
*     underpass overlap)
*   Kuhn and Ibrahim, Analysis of current crowding effects in multiturn spiral inductors

.subckt inductor2 p m sub w=8u s=2.1u d=160.052u nr_r=3 shunt=1 freq=2.44g crowding=0.0314 rolloff=0.1697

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
* TopMetal2 less the gap at each crossing, where the TopMetal1 bridge carries the current
.param bridge={2*sqrt(2)*wu + 2.243*su + 0.04}
.param ltm2={8*(sqrt(2) - 1)*(nr_r*(din + wu) + nr_r*(nr_r - 1)*pitch) + (nr_r == 1 ? 2*lead : 0)
+ - (nr_r - 1)*bridge}
.param ltm1={nr_r == 1 ? 0 : 2*lead + (nr_r - 1)*bridge}
.param landings={nr_r == 1 ? 0 : 2*nr_r}
.param viaside={floor((wu + 0.06)/1.96)}

* L, each turn a ring of the octagon's area, coupled to every other by Maxwell's formula for coaxial
* circles; K and E by Abramowitz and Stegun 17.3.34 and 17.3.36. Written out for up to 9 turns.
.param rscale={sqrt(2*(sqrt(2) - 1)/pi)}
.param gmd={0.2235*(w + ttm2)}
.func radius(k) {rscale*(din + 2*k*pitch + wu)*1e-6}
.func ellk(q) {1.38629436112 + q*(0.09666344259 + q*(0.03590092383 + q*(0.03742563713 + q*0.01451196212)))
+ + (0.5 + q*(0.12498593597 + q*(0.06880248576 + q*(0.03328355346 + q*0.00441787012))))*ln(1/q)}
.func elle(q) {1 + q*(0.44325141463 + q*(0.06260601220 + q*(0.04757383546 + q*0.01736506451)))
+ + q*(0.24998368310 + q*(0.09200180037 + q*(0.04069697526 + q*0.00526449639)))*ln(1/q)}
.func modulus(a, b) {2*sqrt(a*b)/(a + b)}
.func gap(a, b) {(a - b)*(a - b)/((a + b)*(a + b))}
.func maxwell(a, b) {mu0*sqrt(a*b)*((2/modulus(a, b) - modulus(a, b))*ellk(gap(a, b))
+ - 2/modulus(a, b)*elle(gap(a, b)))}
.func ring(k) {k < nr_r ? mu0*radius(k)*(ln(8*radius(k)/gmd) - 2) : 0}
.func pair(i, j) {j < nr_r ? 2*maxwell(radius(i), radius(j)) : 0}
.param lrings={ring(0) + ring(1) + ring(2) + ring(3) + ring(4) + ring(5) + ring(6) + ring(7) + ring(8)}
.param lpairs0={pair(0, 1) + pair(0, 2) + pair(0, 3) + pair(0, 4) + pair(0, 5) + pair(0, 6) + pair(0, 7)
+ + pair(0, 8)}
.param lpairs1={pair(1, 2) + pair(1, 3) + pair(1, 4) + pair(1, 5) + pair(1, 6) + pair(1, 7) + pair(1, 8)}
.param lpairs2={pair(2, 3) + pair(2, 4) + pair(2, 5) + pair(2, 6) + pair(2, 7) + pair(2, 8)}
.param lpairs3={pair(3, 4) + pair(3, 5) + pair(3, 6) + pair(3, 7) + pair(3, 8)}
.param lpairs4={pair(4, 5) + pair(4, 6) + pair(4, 7) + pair(4, 8) + pair(5, 6) + pair(5, 7) + pair(5, 8)}
.param lpairs5={pair(6, 7) + pair(6, 8) + pair(7, 8)}
.param lval={lrings + lpairs0 + lpairs1 + lpairs2 + lpairs3 + lpairs4 + lpairs5}

* series R at 27 C at freq: skin from both faces of a trace (Dowell's layer formula at half the
* thickness), and the crowding from the other turns' field, with Kuhn and Ibrahim's f_crit and the
* roll-off fitted to the field solve (design document, Spiral model)
.func halfdepth(rho, t) {t/(2*sqrt(rho/(pi*mu0*freq)))}
.func dowell(x) {x*(sinh(2*x) + sin(2*x))/(cosh(2*x) - cos(2*x))}
.func skin(rho, t) {dowell(halfdepth(rho, t))}
* A function called right after '?' was left unexpanded in our ngspice 45 runs, so these multiply by the
* condition instead.
.func inverse(a) {1/(a + (a == 0))}
.func near(j, k) {(j < nr_r && j != k)*inverse(j - k)}
.func field(k) {near(0, k) + near(1, k) + near(2, k) + near(3, k) + near(4, k) + near(5, k) + near(6, k)
+ + near(7, k) + near(8, k)}
.func square(k) {(k < nr_r)*field(k)*field(k)}
.param turnfield={(square(0) + square(1) + square(2) + square(3) + square(4) + square(5) + square(6)
+ + square(7) + square(8))/nr_r}
.param fcrit={3.1/(2*pi*mu0)*(w + s)/(w*w)*rstm2}
.param xcrit={freq/fcrit}
.param rtop={rstm2*ltm2/wu*(skin(rstm2*ttm2, ttm2) + crowding*turnfield*xcrit*xcrit/(1 + rolloff*pwr(xcrit, 1.5)))}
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
