Kiemat LNA S-parameters and stability

* package leads
.param lvcc=1n lvss=0.2n

xdut RFIN RFOUT VCC VSS lna
Vdd supply 0 {vdd}
Lvcc supply VCC {lvcc}
Lvss VSS 0 {lvss}
Vin RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vout RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.sp lin 17 2.40G 2.48G

.control
set num_threads=1

* band
run
let s21db = db(S_2_1)
let s21_min_db = vecmin(s21db)
let s11_max_db = vecmax(db(S_1_1))
let s22_max_db = vecmax(db(S_2_2))
print s21_min_db s11_max_db s22_max_db
meas sp s21_db find s21db at=2.44G

* stability: Edwards-Sinsky mu, and Rollett K for the design document
* 90 points a decade put the last point at 39.9 GHz, just inside 40 GHz
sp dec 90 0.1G 40G
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let mufactor = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
let k_min = vecmin(real(kfactor))
let mu_min = vecmin(real(mufactor))
print k_min mu_min
quit
.endc

.end
