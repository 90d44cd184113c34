* tie_power_up.sp: hv_tiehi and hv_tielo as VDD ramps up, eight unit gates on each
* ----------------------------------------------------------------------------
* VDD ramps from 0 to the corner's supply in 1 us. The outputs are read from
* the end of the ramp to 3 us: hi_pct is the least of L_HI and lo_pct the
* greatest of |L_LO|, both in percent of VDD.
* ----------------------------------------------------------------------------

vdd vdd 0 pwl(0 0 1u {vdd})

xhi l_hi vdd 0 hv_tiehi
xlo l_lo vdd 0 hv_tielo

* loads, the input capacitance of eight hv_inv_1 on each output
xh1 l_hi yh1 vdd 0 hv_inv_1
xh2 l_hi yh2 vdd 0 hv_inv_1
xh3 l_hi yh3 vdd 0 hv_inv_1
xh4 l_hi yh4 vdd 0 hv_inv_1
xh5 l_hi yh5 vdd 0 hv_inv_1
xh6 l_hi yh6 vdd 0 hv_inv_1
xh7 l_hi yh7 vdd 0 hv_inv_1
xh8 l_hi yh8 vdd 0 hv_inv_1
xl1 l_lo yl1 vdd 0 hv_inv_1
xl2 l_lo yl2 vdd 0 hv_inv_1
xl3 l_lo yl3 vdd 0 hv_inv_1
xl4 l_lo yl4 vdd 0 hv_inv_1
xl5 l_lo yl5 vdd 0 hv_inv_1
xl6 l_lo yl6 vdd 0 hv_inv_1
xl7 l_lo yl7 vdd 0 hv_inv_1
xl8 l_lo yl8 vdd 0 hv_inv_1

.control
set num_threads=1
tran 1n 3u 0 10n
meas tran hi_least min v(l_hi) from=1u to=3u
let lo_level = abs(v(l_lo))
meas tran lo_greatest max lo_level from=1u to=3u
meas tran supply find v(vdd) at=3u
let hi_pct = 100 * hi_least / supply
let lo_pct = 100 * lo_greatest / supply
echo "hi_pct = $&hi_pct"
echo "lo_pct = $&lo_pct"
.endc

.end
