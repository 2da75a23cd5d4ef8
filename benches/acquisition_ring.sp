acquisition ring: fastest band at the narrow window's top, for the count frequency and the source swing

* vc (the narrow window's top in vctrl) comes from the preset and window run
vdd vdd 0 {vdd}

* bias block, enabled from the start
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
vl_cspd i_cspd 0 0.9
vl_vi i_vi 0 0.9
vl_pg i_pg 0 0.9
vl_win i_win 0 0.9
vl_rc i_rc 0 0.9
vl_pre i_pre 0 0.9

* regulated ring for the fastest band at the top of the narrow window
ven_ring ring_en_src 0 {vdd}
rring_en ring_en_src ring_en 1k
vset vset 0 {vc}
rset vset vctrl_ring 9.71k
cset vctrl_ring 0 0.4p
xldo vdd 0 ring_en vctrl_ring vreg i_ldo ldo
xring vreg 0 0 0 0 0 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring
xdet0 det_drain ph1 det_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 det_drain phb1 det_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet_source det_source 0 0.5
vdet_drain det_drain 0 {vdd-0.25}
xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(ph0)=0 v(phb0)=0 v(ph1)={9/7*vc} v(phb1)={9/7*vc} v(ph2)=0 v(phb2)=0 v(ph3)={9/7*vc} v(phb3)={9/7*vc}

.control
set num_threads=1
option method=trap klu
save v(ph3) v(phb3) v(vreg)

* band 0 from the latched state, at the assert level of the narrow window's top
tran 15p 40n
let vd = v(ph3) - v(phb3)
meas tran r_first when vd=0 rise=1 td=25n
meas tran r_second when vd=0 rise=2 td=25n
meas tran r_last when vd=0 rise=last
let periods = floor((r_last - r_first)/(r_second - r_first) + 0.5)
let f_ring_max_mhz = periods/(r_last - r_first)/1e6
meas tran vreg_top avg v(vreg) from=25n to=40n
print f_ring_max_mhz
print vreg_top

* count frequency: the next multiple of 50 mhz at or above the fastest band and 750 mhz,
* so every reference period holds a whole number of cycles
let cycles_true = ceil(max(f_ring_max_mhz, 750)/50)
let f_count_mhz = 50*cycles_true
print f_count_mhz
print cycles_true
.endc

.end
