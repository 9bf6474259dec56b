* omegaxl front-end and core noise
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/lead.spice
.include ../cells/quantizer.spice
.include ../cells/core.spice
.include ../cells/drivers.spice
.param vdd=1.2 vddh=3.3
* output common mode of the charge amplifier in the sense phase; noise.py sets it where the running
* channel holds it
.param cm_target=0.6
.options reltol=1e-4 method=gear

* supplies, and VCM and VFB through 1 kOhm onto the chip's own decoupling, as the channel bench has them
vsupply vdd 0 {vdd}
vhigh vddh 0 {vddh}
vcm_source vcm_ref 0 0.6
rcm vcm_ref vcm 1k
xdcm vcm 0 cap_cmim w=36u l=36u
xwvcm vcm 0 cparasitic c=40f
vfb_source vfb_ref 0 2.635
rfb vfb_ref vfb 1k
xdfb vfb 0 cap_cmim w=36u l=36u
xbias vdd 0 vdd iamp ild iq id ok bias
xen vdd 0 vdd en_n chargeamp_enable

* sense phase after the first sample: RST and S1 low, S2 high
vrst rst 0 0
vrstn rst_n 0 {vdd}
vs1 s1 0 0
vs1n s1_n 0 {vdd}
vs2 s2 0 {vdd}
vs2n s2_n 0 0

* lead phases: FW low tracks, FW high auto-zeroes; the strobe stays low, so the preamplifier runs
vtrack track_fw 0 0
vzero zero_fw 0 {vdd}
vstb stb 0 0

* charge amplifier, feedback, CMFB and CDS as the block wires them
xota vdd 0 vdd en_n iamp mass dummy outn outp cmc vbn chargeamp_ota
xcmfb vdd 0 en_n vcm vbn rst rst_n outp outn cmc chargeamp_cmfb
xfb vdd 0 rst rst_n mass dummy outn outp chargeamp_feedback
xcds vdd 0 vcm s1 s1_n s2 s2_n outp outn xp xn chargeamp_cds
xtie 0 vdd en_n vcm mass chargeamp_tie
xwm mass 0 cparasitic c=5f
xwp outp 0 cparasitic c=5f
xwn outn 0 cparasitic c=5f

* lead input capacitance, Cin and Cb of the tracking lead to its virtual ground
xlp xp vcm cap_cmim w=5.6u l=5.6u
xln xn vcm cap_cmim w=5.6u l=5.6u
xwlp xp 0 cparasitic c=8f
xwln xn 0 cparasitic c=8f

* drivers in the sense half (SNS high, FW low), pins and the sensor at rest, as the channel bench has them
xdrivers vdd 0 vddh vcm vfb vdd vdd 0 0 stop_pin sbot_pin ftop_pin fbot_pin drivers
cmass mass 0 100f
rmass mass sensor 500
rstop stop_pin stop 100
cstop stop_pin 0 100f
rsbot sbot_pin sbot 100
csbot sbot_pin 0 100f
rftop ftop_pin ftop 100
cftop ftop_pin 0 100f
rfbot fbot_pin fbot 100
cfbot fbot_pin 0 100f
cmt sensor stop 112.3f
cmb sensor sbot 112.3f
cmft sensor ftop 10.17f
cmfb sensor fbot 10.17f
ccstop stop sensor 2f
ccsbot sbot sensor 2f
ccftop ftop sensor 2f
ccfbot fbot sensor 2f

* charge input for the gain
iin 0 mass dc 0 ac 1

* core tracking, wired as the lead and core cells wire it, with a source in series with each
* amplifier input for the noise gain; its CDS capacitors are driven from a quiet source in place
* of the amplifier outputs
vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac 0.5 180
ild_track ild_track 0 2u
iq_track iq_track 0 2u
xcds_track vdd 0 vcm s1 s1_n s2 s2_n drivep driven xp_track xn_track chargeamp_cds
xwxp_track xp_track 0 cparasitic c=8f
xwxn_track xn_track 0 cparasitic c=8f
xphase_track vdd 0 vdd track_fw trackn_track zeron_track zerolaten_track lead_phases
xamp_track vdd 0 vdd vcm ild_track gatep_track gaten_track yp_track yn_track yp_track yn_track lead_amplifier
vgatep_track gatep_track vgp_track dc 0 ac 0
vgaten_track gaten_track vgn_track dc 0 ac 0
xnet_track vdd 0 vcm xp_track xn_track vgp_track vgn_track yp_track yn_track trackn_track zeron_track zerolaten_track lead_network
xquant_track vdd 0 vdd iq_track yp_track yn_track stb d_track dn_track quantizer
xwyp_track yp_track 0 cparasitic c=5f
xwyn_track yn_track 0 cparasitic c=5f

* core auto-zeroing: XP and XN are cleared to VCM and the CDS switches are open
ild_zero ild_zero 0 2u
iq_zero iq_zero 0 2u
xwxp_zero xp_zero 0 cparasitic c=8f
xwxn_zero xn_zero 0 cparasitic c=8f
xcore_zero vdd 0 vdd vcm ild_zero iq_zero xp_zero xn_zero zero_fw stb yp_zero yn_zero d_zero dn_zero core

* quantizer alone, its input held at VCM
iq_preamp iq_preamp 0 2u
vpreamp yp_preamp yn_preamp dc 0 ac 1
vpreamp_cm yn_preamp vcm 0
xwyp_preamp yp_preamp 0 cparasitic c=5f
xwyn_preamp yn_preamp 0 cparasitic c=5f
xquant_preamp vdd 0 vdd iq_preamp yp_preamp yn_preamp stb d_preamp dn_preamp quantizer

* DC paths for nodes that the switched network sets by charge, open above a fraction of a hertz
* Each path is a gyrator, two 100 uS VCCS around a 1e7 F state capacitor: 1e15 H above DC and
* 10 kOhm at DC, with no noise of its own. Plain 1e15 H inductors made the AC solution lose
* several digits below 1 MHz. The CDS outputs float in the sense phase and take their DC level
* from the lead, which clears them to VCM in every force half.
.subckt dc_path a b
gsense 0 state a b 100u
cstate state 0 1e7
gleak state 0 state 0 100u
gfeed a b state 0 100u
.ends dc_path
xfm outn mass dc_path
xfd outp dummy dc_path
* CMC from a noiseless source, set in the control block so that the output common mode sits at
* cm_target; the error node only reads the common mode
vcmc cmc_held 0 dc 0.5
xcm cmc_held cmc dc_path
bcm cm_error 0 v=(v(outp)+v(outn))/2-{cm_target}
xxp xp vcm dc_path
xxn xn vcm dc_path
xxp_track xp_track vcm dc_path
xxn_track xn_track vcm dc_path
xgp_track vgp_track yn_track dc_path
xgn_track vgn_track yp_track dc_path
xhp_zero xcore_zero.xlead.xnet.holdp xp_zero dc_path
xhn_zero xcore_zero.xlead.xnet.holdn xn_zero dc_path

.control
set num_threads=1

* CMC level that puts the output common mode at cm_target, the common mode that it gives, and the
* amplifier's reference current from the bias block
dc vcmc 0.2 0.9 1m
meas dc cmc_level find v(cmc_held) when v(cm_error)=0
alter vcmc dc=$&cmc_level
op
let cm_out = (v(outp) + v(outn)) / 2
let iamp_ua = 1e6 * abs(@n.xbias.xmiamp.nsg13_hv_nmos[ids])
print cm_out iamp_ua

* charge gain at 10 kHz in V per C, the lead's tracking gain and the preamplifier's gain
ac lin 1 10k 10k
let charge_gain = abs(v(xp)-v(xn)) * 2 * pi * 10e3
let lead_gain = abs(v(yp_track)-v(yn_track)) / abs(v(xp_track)-v(xn_track))
let preamp_gain = abs(v(xquant_preamp.an)-v(xquant_preamp.ap))
print charge_gain lead_gain preamp_gain

* lead noise gain from its amplifier's input, and the share of it that reaches XP
alter vdrivep acmag=0
alter vdriven acmag=0
alter vgatep_track acmag=0.5
alter vgaten_track acmag=0.5
alter vgaten_track acphase=180
ac lin 1 10k 10k
let noise_gain = abs(v(yp_track)-v(yn_track))
let input_share = abs(v(xp_track)-v(xn_track))
print noise_gain input_share

* output noise of the charge amplifier at XP - XN
noise v(xp,xn) iin dec 20 1 3g
setplot previous
wrdata noise_spectrum.dat onoise_spectrum

* lead noise at YP - YN while tracking, and at its virtual ground while auto-zeroing
noise v(yp_track,yn_track) vdrivep dec 20 1 3g
setplot previous
wrdata noise_track.dat onoise_spectrum
noise v(xcore_zero.xlead.vgp,xcore_zero.xlead.vgn) vdrivep dec 20 1 3g
setplot previous
wrdata noise_zero.dat onoise_spectrum

* preamplifier output noise
noise v(xquant_preamp.an,xquant_preamp.ap) vpreamp dec 20 1 3g
setplot previous
wrdata noise_preamp.dat onoise_spectrum
.endc
.end
