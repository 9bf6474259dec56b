* omegaxl charge amplifier noise in the sense configuration
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/chargeamp.spice
.param vdd=1.2 vddh=3.3
.options reltol=1e-4 method=gear

* references
vsupply vdd 0 {vdd}
vcm_source vcm_ref 0 0.6
rcm vcm_ref vcm 1k
cvcm vcm 0 10n
iamp iamp 0 4u
xen vdd 0 vdd en_n chargeamp_enable

* sense phase after the first sample: RST and S1 low, S2 high
vrst rst 0 0
vrstn rst_n 0 {vdd}
vs1 s1 0 0
vs1n s1_n 0 {vdd}
vs2 s2 0 {vdd}
vs2n s2_n 0 0

* amplifier, feedback, CMFB and CDS as the block wires them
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

* mass wiring and sensor, the electrodes reach AC ground through switches and bench wiring
cpad mass 0 100f
rmass mass sensor 500
csense sensor electrode 224.6f
rswitch electrode 0 1.1k
cforce sensor 0 20.3f

* DC paths that the switched network sets by charge, open above a fraction of a hertz
lfm outn mass 1e15
lfd outp dummy 1e15
ecm cmc_held 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbn)'
lcm cmc_held cmc 1e15

* charge input for the gain
iin 0 mass dc 0 ac 1

.control
* charge gain at 10 kHz, in V per C
ac lin 1 10k 10k
let charge_gain = abs(v(xp)-v(xn)) * 2 * pi * 10e3
print charge_gain

* output noise at XP - XN
noise v(xp,xn) iin dec 20 1 3g
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
