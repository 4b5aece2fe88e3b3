# bias model without Q2's VCE
[corner.typ_0]
q1_vce = 0.36
ccs_per_emitter = 8.2e-16

[[corner.typ_0.point]]
nx = 10
instances = 1
ic_ma = 1.0
q1_ma = 1.05
idd_ma = 1.3
