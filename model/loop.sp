charge-sampling ring pll, behavioural loop at tt

.param fref=50e6 nratio=12 fvco={nratio*fref}
.param tp=0.83e-9 it=75e-6 rd=100e3 cs=460e-15 vsat=0.15
.param gvi=1e-6 rf=12.5e3 c1=150e-12 c2=0.4e-12
.param kvco=500e6 vlock=1.15 freg=40e6
.param phase0=0.25 vdd=1.8

* reference window p, centred on t = k/fref + tp/2
vp p 0 pulse(0 1 {1/fref - 20p} 20p 20p {tp - 20p} {1/fref})

* ring phase in cycles, integrated on a 1 F node
bfreq 0 phi i = {fvco} + {kvco}*(v(vreg) - {vlock})
cphi phi 0 1
bring ring 0 v = sin(2*pi*v(phi))

* charge-sampling detector, pair steering I_T during p
bdp vs_p 0 i = v(p)*{it}*0.5*(1 + tanh(v(ring)/{vsat}))
bdn vs_n 0 i = v(p)*{it}*0.5*(1 - tanh(v(ring)/{vsat}))
vdd vdd 0 {vdd}
rdp vdd vs_p {rd}
rdn vdd vs_n {rd}
csp vdd vs_p {cs}
csn vdd vs_n {cs}

* v/i converter into the filter
bvi 0 vctrl i = {gvi}*(v(vs_p) - v(vs_n))
rfilt vctrl c1 {rf}
cf1 c1 0 {c1}
cf2 vctrl 0 {c2}

* regulator, single pole
breg rin 0 v = v(vctrl)
rreg rin vreg 1k
creg vreg 0 {1/(6.2831853*1k*freg)}

.param phi0={phase0 + fvco*tp/2} vs0={vdd - 0.16}
.ic v(phi)={phi0} v(vctrl)={vlock} v(c1)={vlock} v(vreg)={vlock} v(vs_p)={vs0} v(vs_n)={vs0}

.control
set num_threads=1
tran 20p 4u uic
wrdata loop_model.txt v(ring) v(vctrl)
.endc
.end
