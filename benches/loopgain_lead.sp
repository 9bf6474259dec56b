Lead amplifier loop gain
* The loop is broken between lead_amplifier and lead_network and measured by
* Middlebrook's double injection: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lead.spice
.include ../cells/quantizer.spice
* A 1 TOhm shunt on every node lets the auto-zero operating point converge at ff, 1.32 V and -40 C.
.options reltol=1e-4 method=gear rshunt=1e12
.param vdd=1.2 vddh=3.3
.param zero=0 rx=1k vmode=1 imode=0 pol=-1

* supplies, references and bias
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCM vcm_src 0 0.6
RCM vcm_src vcm 1k
ILD ild 0 2u
IQ iq 0 2u

* inputs at VCM, driven while tracking, floating while holding
RXP vcm xp {rx}
RXN vcm xn {rx}
XWXP xp 0 cparasitic c=8f
XWXN xn 0 cparasitic c=8f

* FW high is the auto-zero phase
VFW fw_src 0 {zero*vdd}
RFW fw_src fw 50
VSTB stb 0 0

* amplifier, then the probes, then the network and the quantizer as load
XAMP vdd 0 en vcm ild vgp vgn ypa yna yp yn lead_amplifier
VPP yp ypa dc 0 ac {vmode*0.5}
VPN yn yna dc 0 ac {vmode*0.5*pol}
IPP 0 yp dc 0 ac {imode*0.5}
IPN 0 yn dc 0 ac {imode*0.5*pol}
XPHASE vdd 0 en fw track_n zero_n zero_late_n lead_phases
XNET vdd 0 vcm xp xn vgp vgn yp yn track_n zero_n zero_late_n lead_network
XQ vdd 0 en iq yp yn stb d dn quantizer
XWYP yp 0 cparasitic c=5f
XWYN yn 0 cparasitic c=5f

* DC path for the floating virtual grounds, far below the loop's crossover
RDP yn vgp 1g
RDN yp vgn 1g

.control
set num_threads=1
let margins = vector(4)
let index = 0
* phases: 0 tracks, 1 holds with XP floating, 2 auto-zeroes
foreach ph 0 1 2
  foreach mode -1 1
    * set the phase
    if $ph = 2
      alterparam zero=1
    else
      alterparam zero=0
    end
    if $ph = 1
      alterparam rx=1g
    else
      alterparam rx=1k
    end

    * run the voltage injection
    alterparam pol=$mode
    alterparam vmode=1
    alterparam imode=0
    reset
    ac dec 20 1k 10g
    let vx = v(ypa) + $mode*v(yna)
    let vy = v(yp) + $mode*v(yn)
    let tv = -vx/vy
    * run the current injection
    alterparam vmode=0
    alterparam imode=1
    reset
    ac dec 20 1k 10g
    let ix = -(i(vpp) + $mode*i(vpn))
    let iy = ix + 1
    let ti = -ix/iy
    let t = 1/(1/(1+ac1.tv) + 1/(1+ti)) - 1
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac dc_gain_db find tdb at=1k
    meas ac crossover_hz when tdb=0 fall=1
    meas ac phase_at_crossover find tph when tdb=0 fall=1
    let pm = 180 + phase_at_crossover
    if $mode < 0
      echo "loop: differential, phase $ph"
    else
      echo "loop: common mode, phase $ph"
    end
    print dc_gain_db crossover_hz
    echo "phase_margin_deg = $&pm"
    destroy all
  end
end
.endc
.end
