* omegaxl electrode drivers, timing, power and HV stress
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/drivers.spice

.param vdd=1.2 vddh=3.3
.options reltol=1e-4 method=gear

* drivers with their references and electrode loads
.subckt drivers_case EN SNS FW BIT vdd_level={vdd} vfb_level=2.635

* supplies, and VCM and VFB through 1 kOhm
vlow vdd 0 {vdd_level}
vhigh vddh 0 {vddh}
vcm_source vcm_ref 0 0.6
rcm vcm_ref vcm 1k
vfb_source vfb_ref 0 {vfb_level}
rfb vfb_ref vfb 1k

* on-chip decoupling of the top level
xdcm vcm 0 cap_cmim w=36u l=36u
xdfb vfb 0 cap_cmim w=36u l=36u

xdut vdd 0 vddh vcm vfb EN SNS FW BIT stop sbot ftop fbot drivers

* electrodes through 100 Ohm, then the pad and the sensor's capacitance to the mass
rstop stop stop_far 100
cstop stop_far 0 100f
cstopm stop_far mass 110f
rsbot sbot sbot_far 100
csbot sbot_far 0 100f
csbotm sbot_far mass 110f
rftop ftop ftop_far 100
cftop ftop_far 0 100f
cftopm ftop_far mass 8f
rfbot fbot fbot_far 100
cfbot fbot_far 0 100f
cfbotm fbot_far mass 8f

* mass held at VCM by the charge amplifier through 500 Ohm
vmass mass_ref 0 0.6
rmass mass_ref mass 500
cmass mass 0 100f
.ends drivers_case

* phase inputs with 1 ns edges, BIT changes 15 ns before each force window
* Bits of the four enabled periods are 1, 0, 0, 1, and EN falls after the fourth while the
* phases keep running, as they do during wake-up.
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 4.1u {vdd} 4.101u 0)
rens en_source en 50
vsns sns_source 0 pulse(0 {vdd} 285n 1n 1n 499n 1u)
rsns sns_source sns 50
vfw fw_source 0 pulse(0 {vdd} 530n 1n 1n 499n 1u)
rfw fw_source fw 50
vbit bit_source 0 pwl(0 0 515n 0 516n {vdd} 1.515u {vdd} 1.516u 0 3.515u 0 3.516u {vdd})
rbit bit_source bit 50
cwen en 0 20f
cwsns sns 0 20f
cwfw fw 0 20f
cwbit bit 0 20f

* replicas of the force switches with 2.035 V across, their gates ramped from zero drive
vrep_fb rep_fb 0 2.635
vrep_cm rep_cm 0 0.6
vrep_pramp rep_fb rep_pgate pwl(0 0 6u 3)
xrep_p rep_pdrain rep_pgate rep_fb rep_fb sg13_hv_pmos w=8u l=0.5u
vrep_pi rep_pdrain rep_cm 0
vrep_nramp rep_ngate rep_cm pwl(0 0 6u 3)
xrep_n rep_ndrain rep_ngate rep_cm 0 sg13_hv_nmos w=5u l=0.6u
vrep_ni rep_fb rep_ndrain 0

* normal supplies, VFB at 0 V, and VDD at 0 V with its logic inputs low
xnormal en sns fw bit drivers_case
xvfb0 en sns fw bit drivers_case vfb_level=0
xvdd0 0 0 0 0 drivers_case vdd_level=0

.control
set num_threads=1
tran 0.05n 6u 0 0.2n

* midpoint of the logic swing
meas tran vlogic max v(sns)
let half = vlogic / 2

* input edges, sense edges in the second period, FBOT in the first and FTOP in the second
meas tran t_stop_rise when v(sns)=$&half rise=2
meas tran t_stop_fall when v(sns)=$&half fall=2
meas tran t_sbot_fall when v(sns)=$&half rise=2
meas tran t_sbot_rise when v(sns)=$&half fall=2
meas tran t_ftop_rise when v(fw)=$&half rise=2
meas tran t_ftop_fall when v(fw)=$&half fall=2
meas tran t_fbot_rise when v(fw)=$&half rise=1
meas tran t_fbot_fall when v(fw)=$&half fall=1

* settling to 1 % of each step, from the input edge
let t0 = t_stop_rise
let t1 = t_stop_rise + 200n
let t2 = t_stop_rise + 230n
meas tran v0_stop_rise find v(xnormal.stop_far) at=$&t0
meas tran v1_stop_rise find v(xnormal.stop_far) at=$&t1
let e_stop_rise = abs(v(xnormal.stop_far) - v1_stop_rise) / abs(v1_stop_rise - v0_stop_rise)
meas tran ts_stop_rise when e_stop_rise=0.01 fall=last from=$&t0 to=$&t2
let stop_rise_settle_ns = (ts_stop_rise - t_stop_rise) * 1e9
let t0 = t_stop_fall
let t1 = t_stop_fall + 200n
let t2 = t_stop_fall + 230n
meas tran v0_stop_fall find v(xnormal.stop_far) at=$&t0
meas tran v1_stop_fall find v(xnormal.stop_far) at=$&t1
let e_stop_fall = abs(v(xnormal.stop_far) - v1_stop_fall) / abs(v1_stop_fall - v0_stop_fall)
meas tran ts_stop_fall when e_stop_fall=0.01 fall=last from=$&t0 to=$&t2
let stop_fall_settle_ns = (ts_stop_fall - t_stop_fall) * 1e9
let t0 = t_sbot_fall
let t1 = t_sbot_fall + 200n
let t2 = t_sbot_fall + 230n
meas tran v0_sbot_fall find v(xnormal.sbot_far) at=$&t0
meas tran v1_sbot_fall find v(xnormal.sbot_far) at=$&t1
let e_sbot_fall = abs(v(xnormal.sbot_far) - v1_sbot_fall) / abs(v1_sbot_fall - v0_sbot_fall)
meas tran ts_sbot_fall when e_sbot_fall=0.01 fall=last from=$&t0 to=$&t2
let sbot_fall_settle_ns = (ts_sbot_fall - t_sbot_fall) * 1e9
let t0 = t_sbot_rise
let t1 = t_sbot_rise + 200n
let t2 = t_sbot_rise + 230n
meas tran v0_sbot_rise find v(xnormal.sbot_far) at=$&t0
meas tran v1_sbot_rise find v(xnormal.sbot_far) at=$&t1
let e_sbot_rise = abs(v(xnormal.sbot_far) - v1_sbot_rise) / abs(v1_sbot_rise - v0_sbot_rise)
meas tran ts_sbot_rise when e_sbot_rise=0.01 fall=last from=$&t0 to=$&t2
let sbot_rise_settle_ns = (ts_sbot_rise - t_sbot_rise) * 1e9
let t0 = t_ftop_rise
let t1 = t_ftop_rise + 200n
let t2 = t_ftop_rise + 230n
meas tran v0_ftop_rise find v(xnormal.ftop_far) at=$&t0
meas tran v1_ftop_rise find v(xnormal.ftop_far) at=$&t1
let e_ftop_rise = abs(v(xnormal.ftop_far) - v1_ftop_rise) / abs(v1_ftop_rise - v0_ftop_rise)
meas tran ts_ftop_rise when e_ftop_rise=0.01 fall=last from=$&t0 to=$&t2
let ftop_rise_settle_ns = (ts_ftop_rise - t_ftop_rise) * 1e9
let t0 = t_ftop_fall
let t1 = t_ftop_fall + 200n
let t2 = t_ftop_fall + 230n
meas tran v0_ftop_fall find v(xnormal.ftop_far) at=$&t0
meas tran v1_ftop_fall find v(xnormal.ftop_far) at=$&t1
let e_ftop_fall = abs(v(xnormal.ftop_far) - v1_ftop_fall) / abs(v1_ftop_fall - v0_ftop_fall)
meas tran ts_ftop_fall when e_ftop_fall=0.01 fall=last from=$&t0 to=$&t2
let ftop_fall_settle_ns = (ts_ftop_fall - t_ftop_fall) * 1e9
let t0 = t_fbot_rise
let t1 = t_fbot_rise + 200n
let t2 = t_fbot_rise + 230n
meas tran v0_fbot_rise find v(xnormal.fbot_far) at=$&t0
meas tran v1_fbot_rise find v(xnormal.fbot_far) at=$&t1
let e_fbot_rise = abs(v(xnormal.fbot_far) - v1_fbot_rise) / abs(v1_fbot_rise - v0_fbot_rise)
meas tran ts_fbot_rise when e_fbot_rise=0.01 fall=last from=$&t0 to=$&t2
let fbot_rise_settle_ns = (ts_fbot_rise - t_fbot_rise) * 1e9
let t0 = t_fbot_fall
let t1 = t_fbot_fall + 200n
let t2 = t_fbot_fall + 230n
meas tran v0_fbot_fall find v(xnormal.fbot_far) at=$&t0
meas tran v1_fbot_fall find v(xnormal.fbot_far) at=$&t1
let e_fbot_fall = abs(v(xnormal.fbot_far) - v1_fbot_fall) / abs(v1_fbot_fall - v0_fbot_fall)
meas tran ts_fbot_fall when e_fbot_fall=0.01 fall=last from=$&t0 to=$&t2
let fbot_fall_settle_ns = (ts_fbot_fall - t_fbot_fall) * 1e9

* worst edge of each electrode
let stop_settle_ns = (stop_rise_settle_ns + stop_fall_settle_ns + abs(stop_rise_settle_ns - stop_fall_settle_ns)) / 2
let sbot_settle_ns = (sbot_rise_settle_ns + sbot_fall_settle_ns + abs(sbot_rise_settle_ns - sbot_fall_settle_ns)) / 2
let ftop_settle_ns = (ftop_rise_settle_ns + ftop_fall_settle_ns + abs(ftop_rise_settle_ns - ftop_fall_settle_ns)) / 2
let fbot_settle_ns = (fbot_rise_settle_ns + fbot_fall_settle_ns + abs(fbot_rise_settle_ns - fbot_fall_settle_ns)) / 2

* FW edge to the midpoint of VCM and VFB at the electrode
meas tran tm_ftop_rise when v(xnormal.ftop_far)=1.6175 rise=1 from=$&t_ftop_rise
meas tran tm_ftop_fall when v(xnormal.ftop_far)=1.6175 fall=1 from=$&t_ftop_fall
meas tran tm_fbot_rise when v(xnormal.fbot_far)=1.6175 rise=1 from=$&t_fbot_rise
meas tran tm_fbot_fall when v(xnormal.fbot_far)=1.6175 fall=1 from=$&t_fbot_fall
let ftop_rise_delay_ns = (tm_ftop_rise - t_ftop_rise) * 1e9
let ftop_fall_delay_ns = (tm_ftop_fall - t_ftop_fall) * 1e9
let fbot_rise_delay_ns = (tm_fbot_rise - t_fbot_rise) * 1e9
let fbot_fall_delay_ns = (tm_fbot_fall - t_fbot_fall) * 1e9
let ftop_mismatch = abs(ftop_rise_delay_ns - ftop_fall_delay_ns)
let fbot_mismatch = abs(fbot_rise_delay_ns - fbot_fall_delay_ns)
let fw_delay_mismatch_ns = (ftop_mismatch + fbot_mismatch + abs(ftop_mismatch - fbot_mismatch)) / 2

* break before make, with a switch counted as closed once its replica passes 1 uA
meas tran t_rep_p when i(vrep_pi)=1u rise=1
meas tran t_rep_n when i(vrep_ni)=1u rise=1
let vfb_switch_on = 3 * t_rep_p / 6u
let vcm_switch_on = 3 * t_rep_n / 6u
let top_vcm_drive = v(xnormal.xdut.ftop_idle) - v(xnormal.xdut.vcm_gated)
let top_vfb_drive = v(xnormal.vfb) - v(xnormal.xdut.ftop_gate)
let bot_vcm_drive = v(xnormal.xdut.fbot_idle) - v(xnormal.xdut.vcm_gated)
let bot_vfb_drive = v(xnormal.vfb) - v(xnormal.xdut.fbot_gate)
meas tran tb_top_vcm_open when top_vcm_drive=$&vcm_switch_on fall=1 from=$&t_ftop_rise
meas tran tb_top_vfb_close when top_vfb_drive=$&vfb_switch_on rise=1 from=$&t_ftop_rise
meas tran tb_top_vfb_open when top_vfb_drive=$&vfb_switch_on fall=1 from=$&t_ftop_fall
meas tran tb_top_vcm_close when top_vcm_drive=$&vcm_switch_on rise=1 from=$&t_ftop_fall
meas tran tb_bot_vcm_open when bot_vcm_drive=$&vcm_switch_on fall=1 from=$&t_fbot_rise
meas tran tb_bot_vfb_close when bot_vfb_drive=$&vfb_switch_on rise=1 from=$&t_fbot_rise
meas tran tb_bot_vfb_open when bot_vfb_drive=$&vfb_switch_on fall=1 from=$&t_fbot_fall
meas tran tb_bot_vcm_close when bot_vcm_drive=$&vcm_switch_on rise=1 from=$&t_fbot_fall
let top_gap_rise = (tb_top_vfb_close - tb_top_vcm_open) * 1e9
let top_gap_fall = (tb_top_vcm_close - tb_top_vfb_open) * 1e9
let bot_gap_rise = (tb_bot_vfb_close - tb_bot_vcm_open) * 1e9
let bot_gap_fall = (tb_bot_vcm_close - tb_bot_vfb_open) * 1e9
let ftop_bbm_ns = (top_gap_rise + top_gap_fall - abs(top_gap_rise - top_gap_fall)) / 2
let fbot_bbm_ns = (bot_gap_rise + bot_gap_fall - abs(bot_gap_rise - bot_gap_fall)) / 2

* power over three enabled periods, one force pulse each
let p_vddh = -i(v.xnormal.vhigh) * v(xnormal.vddh)
let p_vfb = -i(v.xnormal.vfb_source) * v(xnormal.vfb)
let p_vdd = -i(v.xnormal.vlow) * v(xnormal.vdd)
meas tran pa_vddh avg p_vddh from=1u to=4u
meas tran pa_vfb avg p_vfb from=1u to=4u
meas tran pa_vdd avg p_vdd from=1u to=4u
let vddh_power_uw = pa_vddh * 1e6
let vfb_power_uw = pa_vfb * 1e6
let vdd_power_uw = pa_vdd * 1e6

* parked electrodes, after EN falls with the phases running, and with VDD missing
let np1 = (abs(v(xnormal.stop_far)) + abs(v(xnormal.sbot_far)) + abs(abs(v(xnormal.stop_far)) - abs(v(xnormal.sbot_far)))) / 2
let np2 = (abs(v(xnormal.ftop_far)) + abs(v(xnormal.fbot_far)) + abs(abs(v(xnormal.ftop_far)) - abs(v(xnormal.fbot_far)))) / 2
let np = (np1 + np2 + abs(np1 - np2)) / 2
let dp1 = (abs(v(xvdd0.stop_far)) + abs(v(xvdd0.sbot_far)) + abs(abs(v(xvdd0.stop_far)) - abs(v(xvdd0.sbot_far)))) / 2
let dp2 = (abs(v(xvdd0.ftop_far)) + abs(v(xvdd0.fbot_far)) + abs(abs(v(xvdd0.ftop_far)) - abs(v(xvdd0.fbot_far)))) / 2
let dp = (dp1 + dp2 + abs(dp1 - dp2)) / 2
meas tran park_en_max max np from=5u to=6u
meas tran park_vdd_max max dp from=0.5u to=6u
let park_en_mv = 1000 * park_en_max
let park_vdd_mv = 1000 * park_vdd_max
let i_vfb_en = -i(v.xnormal.vfb_source)
let i_vfb_vdd = -i(v.xvdd0.vfb_source)
let i_vddh_vdd = -i(v.xvdd0.vhigh)
meas tran park_vfb_en avg i_vfb_en from=5u to=6u
meas tran park_vfb_vdd avg i_vfb_vdd from=1u to=6u
meas tran park_vddh_vdd avg i_vddh_vdd from=1u to=6u
let park_vfb_na = 1e9 * (abs(park_vfb_en) + abs(park_vfb_vdd) + abs(abs(park_vfb_en) - abs(park_vfb_vdd))) / 2
let vdd_missing_vddh_ua = 1e6 * park_vddh_vdd

* drive rail at its lowest and highest
meas tran rail_min min v(xnormal.xdut.drive_rail) from=0.5u to=6u
meas tran rail_max max v(xnormal.xdut.drive_rail) from=0.5u to=6u

* largest voltage between any two terminals of every HV device, in all three cases
* The list up to hv_stress_v is generated by benches/hv_pairs.py from cells/drivers.spice.
let hv = vector(292)
let hv[0] = vecmax(abs(0 - v(en)))
let hv[1] = vecmax(abs(0 - v(fw)))
let hv[2] = vecmax(abs(0 - v(xnormal.fbot)))
let hv[3] = vecmax(abs(0 - v(xnormal.ftop)))
let hv[4] = vecmax(abs(0 - v(xnormal.sbot)))
let hv[5] = vecmax(abs(0 - v(xnormal.stop)))
let hv[6] = vecmax(abs(0 - v(xnormal.vcm)))
let hv[7] = vecmax(abs(0 - v(xnormal.xdut.bit_buffered)))
let hv[8] = vecmax(abs(0 - v(xnormal.xdut.bit_n)))
let hv[9] = vecmax(abs(0 - v(xnormal.xdut.drive_rail)))
let hv[10] = vecmax(abs(0 - v(xnormal.xdut.enable_high)))
let hv[11] = vecmax(abs(0 - v(xnormal.xdut.fbot_active)))
let hv[12] = vecmax(abs(0 - v(xnormal.xdut.fbot_delayed)))
let hv[13] = vecmax(abs(0 - v(xnormal.xdut.fbot_gate)))
let hv[14] = vecmax(abs(0 - v(xnormal.xdut.fbot_idle)))
let hv[15] = vecmax(abs(0 - v(xnormal.xdut.force_enable)))
let hv[16] = vecmax(abs(0 - v(xnormal.xdut.force_foot)))
let hv[17] = vecmax(abs(0 - v(xnormal.xdut.ftop_active)))
let hv[18] = vecmax(abs(0 - v(xnormal.xdut.ftop_delayed)))
let hv[19] = vecmax(abs(0 - v(xnormal.xdut.ftop_gate)))
let hv[20] = vecmax(abs(0 - v(xnormal.xdut.ftop_idle)))
let hv[21] = vecmax(abs(0 - v(xnormal.xdut.fw_n)))
let hv[22] = vecmax(abs(0 - v(xnormal.xdut.park)))
let hv[23] = vecmax(abs(0 - v(xnormal.xdut.park_weak)))
let hv[24] = vecmax(abs(0 - v(xnormal.xdut.sense_high)))
let hv[25] = vecmax(abs(0 - v(xnormal.xdut.sense_low)))
let hv[26] = vecmax(abs(0 - v(xnormal.xdut.sns_buffered)))
let hv[27] = vecmax(abs(0 - v(xnormal.xdut.sns_n)))
let hv[28] = vecmax(abs(0 - v(xnormal.xdut.vcm_gated)))
let hv[29] = vecmax(abs(v(en) - v(xnormal.xdut.park_weak)))
let hv[30] = vecmax(abs(v(fw) - v(xnormal.xdut.force_enable)))
let hv[31] = vecmax(abs(v(fw) - v(xnormal.xdut.force_foot)))
let hv[32] = vecmax(abs(v(xnormal.fbot) - v(xnormal.vfb)))
let hv[33] = vecmax(abs(v(xnormal.fbot) - v(xnormal.xdut.fbot_gate)))
let hv[34] = vecmax(abs(v(xnormal.fbot) - v(xnormal.xdut.fbot_idle)))
let hv[35] = vecmax(abs(v(xnormal.fbot) - v(xnormal.xdut.vcm_gated)))
let hv[36] = vecmax(abs(v(xnormal.ftop) - v(xnormal.vfb)))
let hv[37] = vecmax(abs(v(xnormal.ftop) - v(xnormal.xdut.ftop_gate)))
let hv[38] = vecmax(abs(v(xnormal.ftop) - v(xnormal.xdut.ftop_idle)))
let hv[39] = vecmax(abs(v(xnormal.ftop) - v(xnormal.xdut.vcm_gated)))
let hv[40] = vecmax(abs(v(xnormal.sbot) - v(xnormal.xdut.sense_high)))
let hv[41] = vecmax(abs(v(xnormal.sbot) - v(xnormal.xdut.sense_low)))
let hv[42] = vecmax(abs(v(xnormal.sbot) - v(xnormal.xdut.vcm_gated)))
let hv[43] = vecmax(abs(v(xnormal.stop) - v(xnormal.xdut.sense_high)))
let hv[44] = vecmax(abs(v(xnormal.stop) - v(xnormal.xdut.sense_low)))
let hv[45] = vecmax(abs(v(xnormal.stop) - v(xnormal.xdut.vcm_gated)))
let hv[46] = vecmax(abs(v(xnormal.vcm) - v(xnormal.xdut.enable_high)))
let hv[47] = vecmax(abs(v(xnormal.vcm) - v(xnormal.xdut.vcm_gated)))
let hv[48] = vecmax(abs(v(xnormal.vdd) - v(xnormal.xdut.drive_rail)))
let hv[49] = vecmax(abs(v(xnormal.vdd) - v(xnormal.xdut.park_weak)))
let hv[50] = vecmax(abs(v(xnormal.vddh) - v(xnormal.xdut.drive_rail)))
let hv[51] = vecmax(abs(v(xnormal.vfb) - v(xnormal.xdut.fbot_gate)))
let hv[52] = vecmax(abs(v(xnormal.vfb) - v(xnormal.xdut.ftop_gate)))
let hv[53] = vecmax(abs(v(xnormal.xdut.bit_buffered) - v(xnormal.xdut.fbot_idle)))
let hv[54] = vecmax(abs(v(xnormal.xdut.bit_buffered) - v(xnormal.xdut.force_foot)))
let hv[55] = vecmax(abs(v(xnormal.xdut.bit_buffered) - v(xnormal.xdut.ftop_active)))
let hv[56] = vecmax(abs(v(xnormal.xdut.bit_n) - v(xnormal.xdut.fbot_active)))
let hv[57] = vecmax(abs(v(xnormal.xdut.bit_n) - v(xnormal.xdut.force_foot)))
let hv[58] = vecmax(abs(v(xnormal.xdut.bit_n) - v(xnormal.xdut.ftop_idle)))
let hv[59] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.enable_high)))
let hv[60] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.fbot_active)))
let hv[61] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.fbot_delayed)))
let hv[62] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.fbot_gate)))
let hv[63] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.fbot_idle)))
let hv[64] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.ftop_active)))
let hv[65] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.ftop_delayed)))
let hv[66] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.ftop_gate)))
let hv[67] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.ftop_idle)))
let hv[68] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.park)))
let hv[69] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.park_weak)))
let hv[70] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.sense_high)))
let hv[71] = vecmax(abs(v(xnormal.xdut.drive_rail) - v(xnormal.xdut.sense_low)))
let hv[72] = vecmax(abs(v(xnormal.xdut.enable_high) - v(xnormal.xdut.force_enable)))
let hv[73] = vecmax(abs(v(xnormal.xdut.enable_high) - v(xnormal.xdut.park)))
let hv[74] = vecmax(abs(v(xnormal.xdut.enable_high) - v(xnormal.xdut.park_weak)))
let hv[75] = vecmax(abs(v(xnormal.xdut.enable_high) - v(xnormal.xdut.vcm_gated)))
let hv[76] = vecmax(abs(v(xnormal.xdut.fbot_active) - v(xnormal.xdut.fbot_gate)))
let hv[77] = vecmax(abs(v(xnormal.xdut.fbot_active) - v(xnormal.xdut.fbot_idle)))
let hv[78] = vecmax(abs(v(xnormal.xdut.fbot_active) - v(xnormal.xdut.fw_n)))
let hv[79] = vecmax(abs(v(xnormal.xdut.fbot_active) - v(xnormal.xdut.park)))
let hv[80] = vecmax(abs(v(xnormal.xdut.fbot_delayed) - v(xnormal.xdut.fbot_gate)))
let hv[81] = vecmax(abs(v(xnormal.xdut.fbot_delayed) - v(xnormal.xdut.fbot_idle)))
let hv[82] = vecmax(abs(v(xnormal.xdut.fbot_idle) - v(xnormal.xdut.force_foot)))
let hv[83] = vecmax(abs(v(xnormal.xdut.fbot_idle) - v(xnormal.xdut.vcm_gated)))
let hv[84] = vecmax(abs(v(xnormal.xdut.force_enable) - v(xnormal.xdut.force_foot)))
let hv[85] = vecmax(abs(v(xnormal.xdut.force_foot) - v(xnormal.xdut.ftop_idle)))
let hv[86] = vecmax(abs(v(xnormal.xdut.ftop_active) - v(xnormal.xdut.ftop_gate)))
let hv[87] = vecmax(abs(v(xnormal.xdut.ftop_active) - v(xnormal.xdut.ftop_idle)))
let hv[88] = vecmax(abs(v(xnormal.xdut.ftop_active) - v(xnormal.xdut.fw_n)))
let hv[89] = vecmax(abs(v(xnormal.xdut.ftop_active) - v(xnormal.xdut.park)))
let hv[90] = vecmax(abs(v(xnormal.xdut.ftop_delayed) - v(xnormal.xdut.ftop_gate)))
let hv[91] = vecmax(abs(v(xnormal.xdut.ftop_delayed) - v(xnormal.xdut.ftop_idle)))
let hv[92] = vecmax(abs(v(xnormal.xdut.ftop_idle) - v(xnormal.xdut.vcm_gated)))
let hv[93] = vecmax(abs(v(xnormal.xdut.park) - v(xnormal.xdut.vcm_gated)))
let hv[94] = vecmax(abs(v(xnormal.xdut.sense_high) - v(xnormal.xdut.sense_low)))
let hv[95] = vecmax(abs(v(xnormal.xdut.sense_high) - v(xnormal.xdut.sns_n)))
let hv[96] = vecmax(abs(v(xnormal.xdut.sense_high) - v(xnormal.xdut.vcm_gated)))
let hv[97] = vecmax(abs(v(xnormal.xdut.sense_low) - v(xnormal.xdut.sns_buffered)))
let hv[98] = vecmax(abs(v(xnormal.xdut.sense_low) - v(xnormal.xdut.vcm_gated)))
let hv[99] = vecmax(abs(0 - v(en)))
let hv[100] = vecmax(abs(0 - v(fw)))
let hv[101] = vecmax(abs(0 - v(xvfb0.fbot)))
let hv[102] = vecmax(abs(0 - v(xvfb0.ftop)))
let hv[103] = vecmax(abs(0 - v(xvfb0.sbot)))
let hv[104] = vecmax(abs(0 - v(xvfb0.stop)))
let hv[105] = vecmax(abs(0 - v(xvfb0.vcm)))
let hv[106] = vecmax(abs(0 - v(xvfb0.xdut.bit_buffered)))
let hv[107] = vecmax(abs(0 - v(xvfb0.xdut.bit_n)))
let hv[108] = vecmax(abs(0 - v(xvfb0.xdut.drive_rail)))
let hv[109] = vecmax(abs(0 - v(xvfb0.xdut.enable_high)))
let hv[110] = vecmax(abs(0 - v(xvfb0.xdut.fbot_active)))
let hv[111] = vecmax(abs(0 - v(xvfb0.xdut.fbot_delayed)))
let hv[112] = vecmax(abs(0 - v(xvfb0.xdut.fbot_gate)))
let hv[113] = vecmax(abs(0 - v(xvfb0.xdut.fbot_idle)))
let hv[114] = vecmax(abs(0 - v(xvfb0.xdut.force_enable)))
let hv[115] = vecmax(abs(0 - v(xvfb0.xdut.force_foot)))
let hv[116] = vecmax(abs(0 - v(xvfb0.xdut.ftop_active)))
let hv[117] = vecmax(abs(0 - v(xvfb0.xdut.ftop_delayed)))
let hv[118] = vecmax(abs(0 - v(xvfb0.xdut.ftop_gate)))
let hv[119] = vecmax(abs(0 - v(xvfb0.xdut.ftop_idle)))
let hv[120] = vecmax(abs(0 - v(xvfb0.xdut.fw_n)))
let hv[121] = vecmax(abs(0 - v(xvfb0.xdut.park)))
let hv[122] = vecmax(abs(0 - v(xvfb0.xdut.park_weak)))
let hv[123] = vecmax(abs(0 - v(xvfb0.xdut.sense_high)))
let hv[124] = vecmax(abs(0 - v(xvfb0.xdut.sense_low)))
let hv[125] = vecmax(abs(0 - v(xvfb0.xdut.sns_buffered)))
let hv[126] = vecmax(abs(0 - v(xvfb0.xdut.sns_n)))
let hv[127] = vecmax(abs(0 - v(xvfb0.xdut.vcm_gated)))
let hv[128] = vecmax(abs(v(en) - v(xvfb0.xdut.park_weak)))
let hv[129] = vecmax(abs(v(fw) - v(xvfb0.xdut.force_enable)))
let hv[130] = vecmax(abs(v(fw) - v(xvfb0.xdut.force_foot)))
let hv[131] = vecmax(abs(v(xvfb0.fbot) - v(xvfb0.vfb)))
let hv[132] = vecmax(abs(v(xvfb0.fbot) - v(xvfb0.xdut.fbot_gate)))
let hv[133] = vecmax(abs(v(xvfb0.fbot) - v(xvfb0.xdut.fbot_idle)))
let hv[134] = vecmax(abs(v(xvfb0.fbot) - v(xvfb0.xdut.vcm_gated)))
let hv[135] = vecmax(abs(v(xvfb0.ftop) - v(xvfb0.vfb)))
let hv[136] = vecmax(abs(v(xvfb0.ftop) - v(xvfb0.xdut.ftop_gate)))
let hv[137] = vecmax(abs(v(xvfb0.ftop) - v(xvfb0.xdut.ftop_idle)))
let hv[138] = vecmax(abs(v(xvfb0.ftop) - v(xvfb0.xdut.vcm_gated)))
let hv[139] = vecmax(abs(v(xvfb0.sbot) - v(xvfb0.xdut.sense_high)))
let hv[140] = vecmax(abs(v(xvfb0.sbot) - v(xvfb0.xdut.sense_low)))
let hv[141] = vecmax(abs(v(xvfb0.sbot) - v(xvfb0.xdut.vcm_gated)))
let hv[142] = vecmax(abs(v(xvfb0.stop) - v(xvfb0.xdut.sense_high)))
let hv[143] = vecmax(abs(v(xvfb0.stop) - v(xvfb0.xdut.sense_low)))
let hv[144] = vecmax(abs(v(xvfb0.stop) - v(xvfb0.xdut.vcm_gated)))
let hv[145] = vecmax(abs(v(xvfb0.vcm) - v(xvfb0.xdut.enable_high)))
let hv[146] = vecmax(abs(v(xvfb0.vcm) - v(xvfb0.xdut.vcm_gated)))
let hv[147] = vecmax(abs(v(xvfb0.vdd) - v(xvfb0.xdut.drive_rail)))
let hv[148] = vecmax(abs(v(xvfb0.vdd) - v(xvfb0.xdut.park_weak)))
let hv[149] = vecmax(abs(v(xvfb0.vddh) - v(xvfb0.xdut.drive_rail)))
let hv[150] = vecmax(abs(v(xvfb0.vfb) - v(xvfb0.xdut.fbot_gate)))
let hv[151] = vecmax(abs(v(xvfb0.vfb) - v(xvfb0.xdut.ftop_gate)))
let hv[152] = vecmax(abs(v(xvfb0.xdut.bit_buffered) - v(xvfb0.xdut.fbot_idle)))
let hv[153] = vecmax(abs(v(xvfb0.xdut.bit_buffered) - v(xvfb0.xdut.force_foot)))
let hv[154] = vecmax(abs(v(xvfb0.xdut.bit_buffered) - v(xvfb0.xdut.ftop_active)))
let hv[155] = vecmax(abs(v(xvfb0.xdut.bit_n) - v(xvfb0.xdut.fbot_active)))
let hv[156] = vecmax(abs(v(xvfb0.xdut.bit_n) - v(xvfb0.xdut.force_foot)))
let hv[157] = vecmax(abs(v(xvfb0.xdut.bit_n) - v(xvfb0.xdut.ftop_idle)))
let hv[158] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.enable_high)))
let hv[159] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.fbot_active)))
let hv[160] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.fbot_delayed)))
let hv[161] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.fbot_gate)))
let hv[162] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.fbot_idle)))
let hv[163] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.ftop_active)))
let hv[164] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.ftop_delayed)))
let hv[165] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.ftop_gate)))
let hv[166] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.ftop_idle)))
let hv[167] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.park)))
let hv[168] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.park_weak)))
let hv[169] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.sense_high)))
let hv[170] = vecmax(abs(v(xvfb0.xdut.drive_rail) - v(xvfb0.xdut.sense_low)))
let hv[171] = vecmax(abs(v(xvfb0.xdut.enable_high) - v(xvfb0.xdut.force_enable)))
let hv[172] = vecmax(abs(v(xvfb0.xdut.enable_high) - v(xvfb0.xdut.park)))
let hv[173] = vecmax(abs(v(xvfb0.xdut.enable_high) - v(xvfb0.xdut.park_weak)))
let hv[174] = vecmax(abs(v(xvfb0.xdut.enable_high) - v(xvfb0.xdut.vcm_gated)))
let hv[175] = vecmax(abs(v(xvfb0.xdut.fbot_active) - v(xvfb0.xdut.fbot_gate)))
let hv[176] = vecmax(abs(v(xvfb0.xdut.fbot_active) - v(xvfb0.xdut.fbot_idle)))
let hv[177] = vecmax(abs(v(xvfb0.xdut.fbot_active) - v(xvfb0.xdut.fw_n)))
let hv[178] = vecmax(abs(v(xvfb0.xdut.fbot_active) - v(xvfb0.xdut.park)))
let hv[179] = vecmax(abs(v(xvfb0.xdut.fbot_delayed) - v(xvfb0.xdut.fbot_gate)))
let hv[180] = vecmax(abs(v(xvfb0.xdut.fbot_delayed) - v(xvfb0.xdut.fbot_idle)))
let hv[181] = vecmax(abs(v(xvfb0.xdut.fbot_idle) - v(xvfb0.xdut.force_foot)))
let hv[182] = vecmax(abs(v(xvfb0.xdut.fbot_idle) - v(xvfb0.xdut.vcm_gated)))
let hv[183] = vecmax(abs(v(xvfb0.xdut.force_enable) - v(xvfb0.xdut.force_foot)))
let hv[184] = vecmax(abs(v(xvfb0.xdut.force_foot) - v(xvfb0.xdut.ftop_idle)))
let hv[185] = vecmax(abs(v(xvfb0.xdut.ftop_active) - v(xvfb0.xdut.ftop_gate)))
let hv[186] = vecmax(abs(v(xvfb0.xdut.ftop_active) - v(xvfb0.xdut.ftop_idle)))
let hv[187] = vecmax(abs(v(xvfb0.xdut.ftop_active) - v(xvfb0.xdut.fw_n)))
let hv[188] = vecmax(abs(v(xvfb0.xdut.ftop_active) - v(xvfb0.xdut.park)))
let hv[189] = vecmax(abs(v(xvfb0.xdut.ftop_delayed) - v(xvfb0.xdut.ftop_gate)))
let hv[190] = vecmax(abs(v(xvfb0.xdut.ftop_delayed) - v(xvfb0.xdut.ftop_idle)))
let hv[191] = vecmax(abs(v(xvfb0.xdut.ftop_idle) - v(xvfb0.xdut.vcm_gated)))
let hv[192] = vecmax(abs(v(xvfb0.xdut.park) - v(xvfb0.xdut.vcm_gated)))
let hv[193] = vecmax(abs(v(xvfb0.xdut.sense_high) - v(xvfb0.xdut.sense_low)))
let hv[194] = vecmax(abs(v(xvfb0.xdut.sense_high) - v(xvfb0.xdut.sns_n)))
let hv[195] = vecmax(abs(v(xvfb0.xdut.sense_high) - v(xvfb0.xdut.vcm_gated)))
let hv[196] = vecmax(abs(v(xvfb0.xdut.sense_low) - v(xvfb0.xdut.sns_buffered)))
let hv[197] = vecmax(abs(v(xvfb0.xdut.sense_low) - v(xvfb0.xdut.vcm_gated)))
let hv[198] = vecmax(abs(0 - v(xvdd0.fbot)))
let hv[199] = vecmax(abs(0 - v(xvdd0.ftop)))
let hv[200] = vecmax(abs(0 - v(xvdd0.sbot)))
let hv[201] = vecmax(abs(0 - v(xvdd0.stop)))
let hv[202] = vecmax(abs(0 - v(xvdd0.vcm)))
let hv[203] = vecmax(abs(0 - v(xvdd0.xdut.bit_buffered)))
let hv[204] = vecmax(abs(0 - v(xvdd0.xdut.bit_n)))
let hv[205] = vecmax(abs(0 - v(xvdd0.xdut.drive_rail)))
let hv[206] = vecmax(abs(0 - v(xvdd0.xdut.enable_high)))
let hv[207] = vecmax(abs(0 - v(xvdd0.xdut.fbot_active)))
let hv[208] = vecmax(abs(0 - v(xvdd0.xdut.fbot_delayed)))
let hv[209] = vecmax(abs(0 - v(xvdd0.xdut.fbot_gate)))
let hv[210] = vecmax(abs(0 - v(xvdd0.xdut.fbot_idle)))
let hv[211] = vecmax(abs(0 - v(xvdd0.xdut.force_enable)))
let hv[212] = vecmax(abs(0 - v(xvdd0.xdut.force_foot)))
let hv[213] = vecmax(abs(0 - v(xvdd0.xdut.ftop_active)))
let hv[214] = vecmax(abs(0 - v(xvdd0.xdut.ftop_delayed)))
let hv[215] = vecmax(abs(0 - v(xvdd0.xdut.ftop_gate)))
let hv[216] = vecmax(abs(0 - v(xvdd0.xdut.ftop_idle)))
let hv[217] = vecmax(abs(0 - v(xvdd0.xdut.fw_n)))
let hv[218] = vecmax(abs(0 - v(xvdd0.xdut.park)))
let hv[219] = vecmax(abs(0 - v(xvdd0.xdut.park_weak)))
let hv[220] = vecmax(abs(0 - v(xvdd0.xdut.sense_high)))
let hv[221] = vecmax(abs(0 - v(xvdd0.xdut.sense_low)))
let hv[222] = vecmax(abs(0 - v(xvdd0.xdut.sns_buffered)))
let hv[223] = vecmax(abs(0 - v(xvdd0.xdut.sns_n)))
let hv[224] = vecmax(abs(0 - v(xvdd0.xdut.vcm_gated)))
let hv[225] = vecmax(abs(v(xvdd0.fbot) - v(xvdd0.vfb)))
let hv[226] = vecmax(abs(v(xvdd0.fbot) - v(xvdd0.xdut.fbot_gate)))
let hv[227] = vecmax(abs(v(xvdd0.fbot) - v(xvdd0.xdut.fbot_idle)))
let hv[228] = vecmax(abs(v(xvdd0.fbot) - v(xvdd0.xdut.vcm_gated)))
let hv[229] = vecmax(abs(v(xvdd0.ftop) - v(xvdd0.vfb)))
let hv[230] = vecmax(abs(v(xvdd0.ftop) - v(xvdd0.xdut.ftop_gate)))
let hv[231] = vecmax(abs(v(xvdd0.ftop) - v(xvdd0.xdut.ftop_idle)))
let hv[232] = vecmax(abs(v(xvdd0.ftop) - v(xvdd0.xdut.vcm_gated)))
let hv[233] = vecmax(abs(v(xvdd0.sbot) - v(xvdd0.xdut.sense_high)))
let hv[234] = vecmax(abs(v(xvdd0.sbot) - v(xvdd0.xdut.sense_low)))
let hv[235] = vecmax(abs(v(xvdd0.sbot) - v(xvdd0.xdut.vcm_gated)))
let hv[236] = vecmax(abs(v(xvdd0.stop) - v(xvdd0.xdut.sense_high)))
let hv[237] = vecmax(abs(v(xvdd0.stop) - v(xvdd0.xdut.sense_low)))
let hv[238] = vecmax(abs(v(xvdd0.stop) - v(xvdd0.xdut.vcm_gated)))
let hv[239] = vecmax(abs(v(xvdd0.vcm) - v(xvdd0.xdut.enable_high)))
let hv[240] = vecmax(abs(v(xvdd0.vcm) - v(xvdd0.xdut.vcm_gated)))
let hv[241] = vecmax(abs(v(xvdd0.vdd) - v(xvdd0.xdut.drive_rail)))
let hv[242] = vecmax(abs(v(xvdd0.vdd) - v(xvdd0.xdut.park_weak)))
let hv[243] = vecmax(abs(v(xvdd0.vddh) - v(xvdd0.xdut.drive_rail)))
let hv[244] = vecmax(abs(v(xvdd0.vfb) - v(xvdd0.xdut.fbot_gate)))
let hv[245] = vecmax(abs(v(xvdd0.vfb) - v(xvdd0.xdut.ftop_gate)))
let hv[246] = vecmax(abs(v(xvdd0.xdut.bit_buffered) - v(xvdd0.xdut.fbot_idle)))
let hv[247] = vecmax(abs(v(xvdd0.xdut.bit_buffered) - v(xvdd0.xdut.force_foot)))
let hv[248] = vecmax(abs(v(xvdd0.xdut.bit_buffered) - v(xvdd0.xdut.ftop_active)))
let hv[249] = vecmax(abs(v(xvdd0.xdut.bit_n) - v(xvdd0.xdut.fbot_active)))
let hv[250] = vecmax(abs(v(xvdd0.xdut.bit_n) - v(xvdd0.xdut.force_foot)))
let hv[251] = vecmax(abs(v(xvdd0.xdut.bit_n) - v(xvdd0.xdut.ftop_idle)))
let hv[252] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.enable_high)))
let hv[253] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.fbot_active)))
let hv[254] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.fbot_delayed)))
let hv[255] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.fbot_gate)))
let hv[256] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.fbot_idle)))
let hv[257] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.ftop_active)))
let hv[258] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.ftop_delayed)))
let hv[259] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.ftop_gate)))
let hv[260] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.ftop_idle)))
let hv[261] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.park)))
let hv[262] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.park_weak)))
let hv[263] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.sense_high)))
let hv[264] = vecmax(abs(v(xvdd0.xdut.drive_rail) - v(xvdd0.xdut.sense_low)))
let hv[265] = vecmax(abs(v(xvdd0.xdut.enable_high) - v(xvdd0.xdut.force_enable)))
let hv[266] = vecmax(abs(v(xvdd0.xdut.enable_high) - v(xvdd0.xdut.park)))
let hv[267] = vecmax(abs(v(xvdd0.xdut.enable_high) - v(xvdd0.xdut.park_weak)))
let hv[268] = vecmax(abs(v(xvdd0.xdut.enable_high) - v(xvdd0.xdut.vcm_gated)))
let hv[269] = vecmax(abs(v(xvdd0.xdut.fbot_active) - v(xvdd0.xdut.fbot_gate)))
let hv[270] = vecmax(abs(v(xvdd0.xdut.fbot_active) - v(xvdd0.xdut.fbot_idle)))
let hv[271] = vecmax(abs(v(xvdd0.xdut.fbot_active) - v(xvdd0.xdut.fw_n)))
let hv[272] = vecmax(abs(v(xvdd0.xdut.fbot_active) - v(xvdd0.xdut.park)))
let hv[273] = vecmax(abs(v(xvdd0.xdut.fbot_delayed) - v(xvdd0.xdut.fbot_gate)))
let hv[274] = vecmax(abs(v(xvdd0.xdut.fbot_delayed) - v(xvdd0.xdut.fbot_idle)))
let hv[275] = vecmax(abs(v(xvdd0.xdut.fbot_idle) - v(xvdd0.xdut.force_foot)))
let hv[276] = vecmax(abs(v(xvdd0.xdut.fbot_idle) - v(xvdd0.xdut.vcm_gated)))
let hv[277] = vecmax(abs(v(xvdd0.xdut.force_enable) - v(xvdd0.xdut.force_foot)))
let hv[278] = vecmax(abs(v(xvdd0.xdut.force_foot) - v(xvdd0.xdut.ftop_idle)))
let hv[279] = vecmax(abs(v(xvdd0.xdut.ftop_active) - v(xvdd0.xdut.ftop_gate)))
let hv[280] = vecmax(abs(v(xvdd0.xdut.ftop_active) - v(xvdd0.xdut.ftop_idle)))
let hv[281] = vecmax(abs(v(xvdd0.xdut.ftop_active) - v(xvdd0.xdut.fw_n)))
let hv[282] = vecmax(abs(v(xvdd0.xdut.ftop_active) - v(xvdd0.xdut.park)))
let hv[283] = vecmax(abs(v(xvdd0.xdut.ftop_delayed) - v(xvdd0.xdut.ftop_gate)))
let hv[284] = vecmax(abs(v(xvdd0.xdut.ftop_delayed) - v(xvdd0.xdut.ftop_idle)))
let hv[285] = vecmax(abs(v(xvdd0.xdut.ftop_idle) - v(xvdd0.xdut.vcm_gated)))
let hv[286] = vecmax(abs(v(xvdd0.xdut.park) - v(xvdd0.xdut.vcm_gated)))
let hv[287] = vecmax(abs(v(xvdd0.xdut.sense_high) - v(xvdd0.xdut.sense_low)))
let hv[288] = vecmax(abs(v(xvdd0.xdut.sense_high) - v(xvdd0.xdut.sns_n)))
let hv[289] = vecmax(abs(v(xvdd0.xdut.sense_high) - v(xvdd0.xdut.vcm_gated)))
let hv[290] = vecmax(abs(v(xvdd0.xdut.sense_low) - v(xvdd0.xdut.sns_buffered)))
let hv[291] = vecmax(abs(v(xvdd0.xdut.sense_low) - v(xvdd0.xdut.vcm_gated)))
let hv_stress_v = vecmax(hv)

print stop_settle_ns sbot_settle_ns ftop_settle_ns fbot_settle_ns
print ftop_rise_delay_ns ftop_fall_delay_ns fbot_rise_delay_ns fbot_fall_delay_ns fw_delay_mismatch_ns
print vfb_switch_on vcm_switch_on top_gap_rise top_gap_fall bot_gap_rise bot_gap_fall ftop_bbm_ns fbot_bbm_ns
print vddh_power_uw vfb_power_uw vdd_power_uw
print park_en_mv park_vdd_mv park_vfb_na vdd_missing_vddh_ua rail_min rail_max
print hv_stress_v
.endc
.end
