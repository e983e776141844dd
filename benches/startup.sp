* start-up of the gonpeak constant-gm bias
* ---------------------------------------------------------------- *
* startup.sp  bias start-up on an enable edge and a supply ramp    *
* ---------------------------------------------------------------- *

.param vdd=1.2

* ---------------------------------------------------------------- enable edge
vsupply_a   vdd_a 0 {vdd}
venable_a   en_src_a 0 pwl(0 0 10n 0 10.5n {vdd})
xdrive_a    en_a en_src_a vdd_a 0 sg13g2_buf_1
xbias_a     en_a en_a vbp_a vb_a vbg_a vbn_a ib_a pd_a vdd_a 0 bias_gen
xload_a     vdd_a ib_a vdd_a vbp_a vb_a vbg_a vbn_a bias_load

* ---------------------------------------------------------------- supply ramp, enable high
vsupply_b   vdd_b 0 pwl(0 0 1u {vdd})
xdrive_b    en_b vdd_b vdd_b 0 sg13g2_buf_1
xbias_b     en_b en_b vbp_b vb_b vbg_b vbn_b ib_b pd_b vdd_b 0 bias_gen
xload_b     vdd_b ib_b vdd_b vbp_b vb_b vbg_b vbn_b bias_load

* ---------------------------------------------------------------- held at zero current, then released
* The initial conditions put both cores in their zero-current state with supply and enable
* steady, so only the start-up circuits can move them; the enable edge and the ramp both kick them.
vsupply_c   vdd_c 0 {vdd}
xdrive_c    en_c vdd_c vdd_c 0 sg13g2_buf_1
xbias_c     en_c en_c vbp_c vb_c vbg_c vbn_c ib_c pd_c vdd_c 0 bias_gen
xload_c     vdd_c ib_c vdd_c vbp_c vb_c vbg_c vbn_c bias_load
.ic v(xbias_c.pmos_gate)={vdd} v(xbias_c.nmos_gate)=0 v(xbias_c.stage_pgate)={vdd} v(xbias_c.stage_ngate)=0

* ---------------------------------------------------------------- loads
* Gate capacitance of the RF devices on each line, and the DAC replica on ib_dac.
.subckt bias_load vdd ib sense vbp vb vbg vbn
vsense      vdd sense_node 0
xreplica    ib ib sense_node vdd sg13_lv_pmos w=1u l=0.2u
xcap_vbp    vdd vbp cap_cmim w=26u l=26u
xcap_vb     vb 0 cap_cmim w=36u l=36u
xcap_vbg    vbg 0 cap_cmim w=36u l=36u
xcap_vbn    vbn 0 cap_cmim w=36u l=36u
.ends bias_load

.control
set num_threads=1
save i(v.xload_a.vsense) i(v.xload_b.vsense) i(v.xload_c.vsense) i(vsupply_a) i(vsupply_b) i(vsupply_c) v(en_a) v(vdd_a) v(vdd_b)
tran 0.2n 1.3u

* The DAC replica's current follows the tune reference, and the supply current the stage
* reference with its lines, so both cores are timed.
let current_a = i(v.xload_a.vsense)
let current_b = i(v.xload_b.vsense)
let current_c = i(v.xload_c.vsense)
let supply_a = -i(vsupply_a)
let supply_b = -i(vsupply_b)
let supply_c = -i(vsupply_c)
meas tran final_a avg current_a from=1.25u to=1.3u
meas tran final_b avg current_b from=1.25u to=1.3u
meas tran final_c avg current_c from=1.25u to=1.3u
meas tran total_a avg supply_a from=1.25u to=1.3u
meas tran total_b avg supply_b from=1.25u to=1.3u
meas tran total_c avg supply_c from=1.25u to=1.3u
let half_a = 0.5*v(vdd_a)
meas tran enable_at when v(en_a)=half_a rise=1
let target_a = 0*current_a + 0.95*final_a
meas tran settle_a when current_a=target_a cross=last
let target_b = 0*current_b + 0.95*final_b
meas tran settle_b when current_b=target_b cross=last
let level_a = 0*supply_a + 0.95*total_a
meas tran supply_settle_a when supply_a=level_a cross=last
let level_b = 0*supply_b + 0.95*total_b
meas tran supply_settle_b when supply_b=level_b cross=last
let ramp_time = 1u
let from_enable = settle_a - enable_at
if supply_settle_a - enable_at > from_enable
  let from_enable = supply_settle_a - enable_at
end
let from_ramp = settle_b - ramp_time
if supply_settle_b - ramp_time > from_ramp
  let from_ramp = supply_settle_b - ramp_time
end
let worst = from_enable
if from_ramp > worst
  let worst = from_ramp
end
if worst < 0
  let worst = 0
end
* A core stuck at zero current would settle at once, so every run must end at the same
* current and above 10 uA. Where one does not, the bias has not started within the record,
* and start_ns is the whole record after the enable edge.
let started = 1
if final_a < 10u or final_b < 10u or abs(final_a - final_b) > 0.05*final_a
  echo the enable and ramp runs end at $&final_a A and $&final_b A
  let started = 0
end
if final_c < 10u or abs(final_c - final_a) > 0.05*final_a
  echo the tune core released at zero current ends at $&final_c A
  let started = 0
end
if abs(total_b - total_a) > 0.05*total_a or abs(total_c - total_a) > 0.05*total_a
  echo the supply currents end at $&total_a A, $&total_b A and $&total_c A
  let started = 0
end
if started = 0
  let worst = 1.3u - enable_at
end
let start_ns = worst*1e9
echo start_ns = $&start_ns
.endc
.end
