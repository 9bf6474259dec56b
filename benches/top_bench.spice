* omegaxl bench around the top level
.subckt top_bench VDD_SOURCE VDDH_SOURCE CLK_SOURCE EN_SOURCE ACC FN DOUT READY

* references through 1 kOhm, rising with the supplies
* Nothing but the chip's own decoupling sits on the chip side of the 1 kOhm, so the
* source impedance acts on every electrode edge. Every source starts from zero, so the
* operating point is the unpowered one; VFB stays below VDDH while both rise.
vcm_source vcm_ref 0 pwl(0 0 200n 0.6)
rcm vcm_ref vcm 1k
vfb_source vfb_ref 0 pwl(0 0 200n 2.635)
rfb vfb_ref vfb 1k
rclk CLK_SOURCE clk 50
ren EN_SOURCE en 50

* channel and output load
xdut VDD_SOURCE 0 VDDH_SOURCE clk en vcm vfb mass_pin stop_pin sbot_pin ftop_pin fbot_pin DOUT READY omegaxl
cout DOUT 0 20f
cready READY 0 20f

* sensor with its electrode and mass wiring
rmass mass_pin mass 500
cmass mass_pin 0 100f
rstop stop_pin stop 100
cstop stop_pin 0 100f
rsbot sbot_pin sbot 100
csbot sbot_pin 0 100f
rftop ftop_pin ftop 100
cftop ftop_pin 0 100f
rfbot fbot_pin fbot 100
cfbot fbot_pin 0 100f
ccstop stop mass 2f
ccsbot sbot mass 2f
ccftop ftop mass 2f
ccfbot fbot mass 2f
nsensor mass stop sbot ftop fbot ACC FN sensor_model
.model sensor_model omegaxl_sensor
.ends top_bench
