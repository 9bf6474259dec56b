* Sequencer RTL through d_cosim
.subckt sequencer CLK EN OK BIAS_EN AMP_EN LOOP_EN READY VDD VSS

* sample the clock at mid-rail, EN and OK with a third of VDD of hysteresis
* OK from the bias is a slow edge, so EN and OK get a band. The clock keeps one threshold, since an
* unknown level between two would clock the flops twice.
asample [CLK] [clock_d] sequencer_sample
.model sequencer_sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acontrol [EN OK] [enable_d ok_d] sequencer_control
.model sequencer_control adc_bridge(in_low={vdd/3} in_high={2*vdd/3} rise_delay=10p fall_delay=10p)

* run the RTL in Icarus, with the channel bench's progress count
alogic [clock_d enable_d ok_d] [bias_d amp_d loop_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["channel_logic.vvp"]

* drive each output with 5 ns edges through 1 kOhm and 2 fF
adrive [bias_d amp_d loop_d ready_d] [bias_a amp_a loop_a ready_a] sequencer_drive
.model sequencer_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12 t_rise=5n t_fall=5n)
rbias bias_a BIAS_EN 1k
ramp amp_a AMP_EN 1k
rloop loop_a LOOP_EN 1k
rready ready_a READY 1k
cbias BIAS_EN VSS 2f
camp AMP_EN VSS 2f
cloop LOOP_EN VSS 2f
cready READY VSS 2f
.ends sequencer
