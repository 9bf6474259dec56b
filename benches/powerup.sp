* omegaxl power-up with one supply missing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/drivers.spice

.param vdd=1.2 vddh=3.3
.options reltol=1e-4 method=gear

* bias, charge amplifier and drivers with one supply ramp each
* EN and the phase levels follow VDD through 1 kOhm, so the blocks are enabled as soon as VDD
* rises, with the amplifier in reset and the electrodes in the sense state.
.subckt powerup_case vdd_start=1u vddh_start=1u
vlow vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 1u} {vdd})
vhigh vddh 0 pwl(0 0 {vddh_start} 0 {vddh_start + 1u} {vddh})
vcm_source vcm_ref 0 0.6
rcm vcm_ref vcm 1k
vfb_source vfb_ref 0 2.635
rfb vfb_ref vfb 1k

* on-chip decoupling of the top level
xdcm vcm 0 cap_cmim w=36u l=36u
xdfb vfb 0 cap_cmim w=36u l=36u

* enable and static phases
ren vdd en 1k
rrst vdd rst 1k
rrstn rst_n 0 1k
rs1 s1 0 1k
rs1n vdd s1_n 1k
rs2 s2 0 1k
rs2n vdd s2_n 1k
rsns sns 0 1k
rfw fw 0 1k
rbit bit 0 1k

xbias vdd 0 en iamp ild iq id ok bias
xamp vdd 0 en vcm iamp mass rst rst_n s1 s1_n s2 s2_n xp xn chargeamp
xdrivers vdd 0 vddh vcm vfb en sns fw bit stop sbot ftop fbot drivers

* lead input load on the CDS outputs, unused sinks on VDD
cxp xp 0 50f
cxn xn 0 50f
rild vdd ild 100k
riq vdd iq 100k
rid vdd id 100k

* electrodes through 100 Ohm, the sensor's capacitance to the mass, mass through 500 Ohm
rstop stop stop_far 100
cstop stop_far 0 100f
cstopm stop_far mass_far 110f
rsbot sbot sbot_far 100
csbot sbot_far 0 100f
csbotm sbot_far mass_far 110f
rftop ftop ftop_far 100
cftop ftop_far 0 100f
cftopm ftop_far mass_far 8f
rfbot fbot fbot_far 100
cfbot fbot_far 0 100f
cfbotm fbot_far mass_far 8f
rmass mass mass_far 500
cmass mass 0 100f
.ends powerup_case

* VDDH leads VDD by 10 us, and VDD leads VDDH by 10 us
xhigh_first powerup_case vdd_start=11u vddh_start=1u
xlow_first powerup_case vdd_start=1u vddh_start=11u

.control
set num_threads=1
tran 5n 24u 0 5n

* electrodes while one supply is missing, from 1 us after the other has reached its level
foreach case xhigh_first xlow_first
  foreach node stop_far sbot_far ftop_far fbot_far
    meas tran {$case}_{$node}_max max v({$case}.{$node}) from=3u to=11u
    meas tran {$case}_{$node}_min min v({$case}.{$node}) from=3u to=11u
  end
end

* largest electrode voltage while VDD is missing
let vh1 = (abs(xhigh_first_stop_far_max) + abs(xhigh_first_sbot_far_max) + abs(abs(xhigh_first_stop_far_max) - abs(xhigh_first_sbot_far_max))) / 2
let vh2 = (abs(xhigh_first_ftop_far_max) + abs(xhigh_first_fbot_far_max) + abs(abs(xhigh_first_ftop_far_max) - abs(xhigh_first_fbot_far_max))) / 2
let vh3 = (abs(xhigh_first_stop_far_min) + abs(xhigh_first_sbot_far_min) + abs(abs(xhigh_first_stop_far_min) - abs(xhigh_first_sbot_far_min))) / 2
let vh4 = (abs(xhigh_first_ftop_far_min) + abs(xhigh_first_fbot_far_min) + abs(abs(xhigh_first_ftop_far_min) - abs(xhigh_first_fbot_far_min))) / 2
let vh12 = (vh1 + vh2 + abs(vh1 - vh2)) / 2
let vh34 = (vh3 + vh4 + abs(vh3 - vh4)) / 2
let park_vdd_missing_mv = 1000 * (vh12 + vh34 + abs(vh12 - vh34)) / 2

* largest electrode voltage while VDDH is missing, which the sequencing rule forbids with VFB present
let vl1 = (xlow_first_stop_far_max + xlow_first_sbot_far_max + abs(xlow_first_stop_far_max - xlow_first_sbot_far_max)) / 2
let vl2 = (xlow_first_ftop_far_max + xlow_first_fbot_far_max + abs(xlow_first_ftop_far_max - xlow_first_fbot_far_max)) / 2
let vddh_missing_max_v = (vl1 + vl2 + abs(vl1 - vl2)) / 2

* supply and reference currents while one supply is missing and once both are up
foreach case xhigh_first xlow_first
  let {$case}_i_vdd = -i(v.{$case}.vlow)
  let {$case}_i_vddh = -i(v.{$case}.vhigh)
  let {$case}_i_vcm = -i(v.{$case}.vcm_source)
  let {$case}_i_vfb = -i(v.{$case}.vfb_source)
  foreach supply vdd vddh vcm vfb
    meas tran {$case}_{$supply}_missing_avg avg {$case}_i_{$supply} from=3u to=11u
    meas tran {$case}_{$supply}_up_avg avg {$case}_i_{$supply} from=20u to=24u
  end
end

* electrodes once both supplies are up
foreach case xhigh_first xlow_first
  foreach node stop_far sbot_far ftop_far fbot_far
    meas tran {$case}_{$node}_up find v({$case}.{$node}) at=23.9u
  end
end

print park_vdd_missing_mv vddh_missing_max_v
.endc
.end
