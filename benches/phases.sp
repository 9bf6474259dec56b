* omegaxl phase generator timing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/phases.spice

.param vdd=1.2 vddh=3.3
* Set chgtol to 1e-15 C so that the truncation-error control acts on femtofarad nodes. With the default
* the step stayed at 2 ns while the D_S comparator crept into the sense-phase latch, and at ss, 85 C the
* run stopped there.
.options reltol=1e-4 method=gear klu chgtol=1e-15

* supplies, the phase generator on its own ammeter
VDD vdd 0 {vdd}
VMP vdd vddp 0
VCM vcm 0 0.6

* clock through 50 Ohm, enable through 1 kOhm
VCLK clks 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLK clks clk 50
VEN ens 0 pwl(0 0 0.3u 0 0.302u {vdd} 9u {vdd} 9.002u 0)
REN ens en 1k

XBIAS vdd 0 en iamp ild iq id ok bias
XDUT vddp 0 en clk id rst rst_n s1 s1_n s2 s2_n ld ld_n stb sns fw phases

* other sinks of the bias
XLAMP iamp iamp vdd vdd sg13_lv_pmos w=4u l=1u m=4
XLLD ild ild vdd vdd sg13_lv_pmos w=4u l=1u m=2
XLQ iq iq vdd vdd sg13_lv_pmos w=4u l=1u m=2

* wire loads of the channel
XWRST rst 0 cparasitic c=20f
XWRSTN rst_n 0 cparasitic c=20f
XWS1 s1 0 cparasitic c=20f
XWS1N s1_n 0 cparasitic c=20f
XWS2 s2 0 cparasitic c=20f
XWS2N s2_n 0 cparasitic c=20f
XWLD ld 0 cparasitic c=20f
XWLDN ld_n 0 cparasitic c=20f
XWSTB stb 0 cparasitic c=15f
XWSNS sns 0 cparasitic c=20f
XWFW fw 0 cparasitic c=20f

* switch gates of the channel, channels held at VCM
XGRSTN vcm rst vcm 0 sg13_lv_nmos w=12.3u l=0.13u
XGRSTP vcm rst vcm vdd sg13_lv_pmos w=0.9u l=0.13u
XGRSTNN vcm rst_n vcm 0 sg13_lv_nmos w=0.9u l=0.13u
XGRSTNP vcm rst_n vcm vdd sg13_lv_pmos w=12.3u l=0.13u
XGS1 vcm s1 vcm 0 sg13_lv_nmos w=1u l=0.13u
XGS1N vcm s1_n vcm vdd sg13_lv_pmos w=1u l=0.13u
XGS2 vcm s2 vcm 0 sg13_lv_nmos w=1u l=0.13u
XGS2N vcm s2_n vcm vdd sg13_lv_pmos w=1u l=0.13u
XGLD vcm ld vcm vdd sg13_lv_pmos w=6u l=0.13u
XGLDN vcm ld_n vcm vdd sg13_lv_pmos w=6u l=0.13u
XGSTBN 0 stb 0 0 sg13_lv_nmos w=2u l=0.13u
XGSTBP vdd stb vdd vdd sg13_lv_pmos w=2u l=0.13u
XGSNSP sns_n sns vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XGSNSN sns_n sns 0 0 sg13_lv_nmos w=0.6u l=0.13u
XGFWP fw_n fw vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XGFWN fw_n fw 0 0 sg13_lv_nmos w=1.2u l=0.13u
XGFWH vcm fw 0 0 sg13_hv_nmos w=8u l=0.6u

.control
set num_threads=1
save time v(clk) v(rst) v(rst_n) v(s1) v(s1_n) v(s2) v(s2_n) v(ld) v(ld_n) v(stb) v(sns) v(fw) i(VMP) v(vdd)
echo "phases: transient to 12 us, 2 ns largest step"
tran 2n 12u 0 2n

* clock edges of the measured period, CLK up at 7 us and down at 7.5 us
echo "phases: measuring the period at 7 us"
let vh = 0.5*v(vdd)
let dclk = v(clk) - vh
meas tran t_up when dclk=0 rise=1 from=6.99u
meas tran t_dn when dclk=0 fall=1 from=7.49u
meas tran t_next when dclk=0 rise=1 from=7.99u

* output edges, each at half of VDD
let dfw = v(fw) - vh
let dsns = v(sns) - vh
let dld = v(ld) - vh
let drst = v(rst) - vh
let ds1 = v(s1) - vh
let ds2 = v(s2) - vh
let dstb = v(stb) - vh
meas tran fw_f when dfw=0 fall=1 from=$&t_up
meas tran fw_r when dfw=0 rise=1 from=$&t_dn
meas tran sns_r when dsns=0 rise=1 from=$&t_up
meas tran sns_f when dsns=0 fall=1 from=$&t_dn
meas tran ld_r when dld=0 rise=1 from=$&t_up
meas tran ld_f when dld=0 fall=1 from=$&t_dn
meas tran rst_f when drst=0 fall=1 from=$&t_up
meas tran rst_r when drst=0 rise=1 from=$&t_dn
meas tran rst_f_next when drst=0 fall=1 from=$&t_next
meas tran s1_r when ds1=0 rise=1 from=$&t_up
meas tran s1_f when ds1=0 fall=1 from=$&t_up
meas tran s2_r when ds2=0 rise=1 from=$&t_up
meas tran s2_f when ds2=0 fall=1 from=$&t_dn
meas tran stb_f when dstb=0 fall=1 from=$&t_up
meas tran stb_r when dstb=0 rise=1 from=$&t_dn

* delays from their clock edge
let df_clk_up_ns = (fw_f - t_up)*1e9
let df_clk_down_ns = (fw_r - t_dn)*1e9
let df_mismatch_ns = abs(df_clk_up_ns - df_clk_down_ns)
let ds_clk_up_ns = (sns_r - t_up)*1e9
let ds_clk_down_ns = (sns_f - t_dn)*1e9
let ds_mismatch_ns = abs(ds_clk_up_ns - ds_clk_down_ns)
print df_clk_up_ns df_clk_down_ns df_mismatch_ns ds_clk_up_ns ds_clk_down_ns ds_mismatch_ns

* events of the timing table from their clock edge
let reset_open_ns = (rst_f - t_up)*1e9
let first_sample_ns = (s1_f - t_up)*1e9
let second_sample_ns = (s2_f - t_dn)*1e9
let strobe_ns = (stb_r - t_dn)*1e9
let reset_close_ns = (rst_r - t_dn)*1e9
let lead_transfer_ns = (ld_r - t_up)*1e9
let lead_hold_ns = (ld_f - t_dn)*1e9
print reset_open_ns first_sample_ns second_sample_ns strobe_ns reset_close_ns lead_transfer_ns lead_hold_ns

* ordering margins, each a later edge minus an earlier one
let m_fw_ld_ns = (ld_r - fw_f)*1e9
let m_stb_ld_ns = (ld_r - stb_f)*1e9
let m_ld_rst_ns = (rst_f - ld_r)*1e9
let m_fw_rst_ns = (rst_f - fw_f)*1e9
let m_rst_s1_ns = (s1_r - rst_f)*1e9
let m_rst_s2_ns = (s2_r - rst_f)*1e9
let m_s1_sns_ns = (sns_r - s1_f)*1e9
let m_sns_s2_ns = (s2_f - sns_r)*1e9
let m_s2_ld_ns = (ld_f - s2_f)*1e9
let m_s2_rst_ns = (rst_r - s2_f)*1e9
let m_ld_stb_ns = (stb_r - ld_f)*1e9
let m_stb_fw_ns = (fw_r - stb_r)*1e9
let m_rst_sns_ns = (sns_f - rst_r)*1e9
let m_sns_rst_ns = (rst_f_next - sns_f)*1e9
print m_fw_ld_ns m_stb_ld_ns m_ld_rst_ns m_fw_rst_ns m_rst_s1_ns m_rst_s2_ns m_s1_sns_ns m_sns_s2_ns
print m_s2_ld_ns m_s2_rst_ns m_ld_stb_ns m_stb_fw_ns m_rst_sns_ns m_sns_rst_ns
let margins = vector(14)
let margins[0] = m_fw_ld_ns
let margins[1] = m_stb_ld_ns
let margins[2] = m_ld_rst_ns
let margins[3] = m_fw_rst_ns
let margins[4] = m_rst_s1_ns
let margins[5] = m_rst_s2_ns
let margins[6] = m_s1_sns_ns
let margins[7] = m_sns_s2_ns
let margins[8] = m_s2_ld_ns
let margins[9] = m_s2_rst_ns
let margins[10] = m_ld_stb_ns
let margins[11] = m_stb_fw_ns
let margins[12] = m_rst_sns_ns
let margins[13] = m_sns_rst_ns
let margin_min_ns = vecmin(margins)
print margin_min_ns

* power over four whole periods
echo "phases: power and timepoints from 4 us to 8 us"
let pwr = i(VMP)*v(vdd)
meas tran p_avg avg pwr from=4u to=8u
let power_uw = p_avg*1e6
print power_uw

* accepted timepoints a period over the same four periods
let inside = (time ge 4u) * (time lt 8u)
let timepoints_per_period = mean(inside)*length(inside)/4
print timepoints_per_period

* idle states and current with EN low, bias off as in the channel
echo "phases: idle states with EN low"
let ioff = i(VMP)
meas tran idle_avg avg ioff from=11.5u to=12u
let idle_na = idle_avg*1e9
meas tran rst_idle find v(rst) at=11.9u
meas tran rst_n_idle find v(rst_n) at=11.9u
meas tran s1_idle find v(s1) at=11.9u
meas tran s1_n_idle find v(s1_n) at=11.9u
meas tran s2_idle find v(s2) at=11.9u
meas tran s2_n_idle find v(s2_n) at=11.9u
meas tran ld_idle find v(ld) at=11.9u
meas tran ld_n_idle find v(ld_n) at=11.9u
meas tran stb_idle find v(stb) at=11.9u
meas tran sns_idle find v(sns) at=11.9u
meas tran fw_idle find v(fw) at=11.9u
print idle_na
.endc
.end
