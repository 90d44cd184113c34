side states of A to Y in hv_a21o1oi_1, typ_3p30V_25C, schematic netlist
* Three copies of the worked gate share one input ramp on A, with D low and
* B, C held at 1 0, 1 1 and 0 1. Run from a folder holding the kit's
* .spiceinit, with PDK_ROOT set:  ngspice -b PATH/side_states_hv_a21o1oi_1.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.include netlist_hv_a21o1oi_1.spice

* supply, side inputs and a 0.2 ns (20 % to 80 %) ramp on A
vdd  vdd  0 3.3
vhi  hi   0 3.3
vlo  lo   0 0
va   a    0 pwl(0 0 1n 0 1.333n 3.3 6n 3.3 6.333n 0)

* B C = 1 0, 1 1, 0 1, each loaded with 20 fF
x10  a hi lo lo y10 vdd 0 hv_a21o1oi_1
x11  a hi hi lo y11 vdd 0 hv_a21o1oi_1
x01  a lo hi lo y01 vdd 0 hv_a21o1oi_1
c10  y10 0 20f
c11  y11 0 20f
c01  y01 0 20f

.meas tran tphl_10 trig v(a) val=1.65 rise=1 targ v(y10) val=1.65 fall=1
.meas tran tphl_11 trig v(a) val=1.65 rise=1 targ v(y11) val=1.65 fall=1
.meas tran tphl_01 trig v(a) val=1.65 rise=1 targ v(y01) val=1.65 fall=1
.meas tran tplh_10 trig v(a) val=1.65 fall=1 targ v(y10) val=1.65 rise=1
.meas tran tplh_11 trig v(a) val=1.65 fall=1 targ v(y11) val=1.65 rise=1
.meas tran tplh_01 trig v(a) val=1.65 fall=1 targ v(y01) val=1.65 rise=1

.control
set num_threads=1
.endc

.tran 1p 12n
.end
