Design review
=============

The plan was reviewed before circuit work by reading and arithmetic against the
specification. A second reading of the plan added case S1. The first cut was then
read as netlists and waveforms, with short block runs and diagnosis runs of the
whole channel (cases F1 to F9), and the revised plan was read once more (cases P1
to P4). Each line gives the failing case, its severity, the fix that the design
carries and the bench or test that covers it. The benches are those of
``signoff/omegaxl.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The starting lead (5 kHz zero, 250 kHz pole) leaves a DC loop gain near 5,
       so the density difference reads about 0.41.
     - blocker
     - The loop study moved the zero to b = 0.6 and the pole to c = 0. The lead
       auto-zeroes every period and measures A = 20.4, b = 0.596 and c = 0.012 in
       place at tt (noiseless difference 0.494 in the study on these figures).
     - ``model/loop_study.py``, row ``density_diff_tt`` (bench ``channel``)
   * - R2
     - A passive lead hands the quantizer less than its own resolution.
     - blocker
     - Active lead with a gain of 20 in front of a preamplifier and StrongARM
       latch. The quantizer is held to 1 mV of overdrive and of memory.
     - bench ``quantizer`` (both trip points), ``channel`` prints the limit
       cycle at the quantizer and the share of decisions inside 1 mV
   * - R3
     - The first CDS sample is taken while the amplifier still settles from the
       reset, so 0.67 of the mass-node reset charge reaches x[n].
     - blocker
     - The first sample is at CLK rising + D_S - 10 ns, about 233 ns after the
       reset opens at tt.
     - bench ``residue`` on the real phase generator (row ``reset_residue``, at
       most 1 % at every corner); bench ``chain`` (row ``reset_margin``)
   * - R4
     - Electronic noise lowers the relay's slow gain (T0 at most 0.6/n_eff).
     - major
     - The model is compared with the transistors with its noise off. The
       datasheet gives the difference with noise from the model.
     - ``model/loop_study.py`` (each source injected); the model comparison is
       not built yet (signoff/pending)
   * - R5
     - A plain LV NMOS tie from MASS to VSS leaks about 1.3 nA at ff_hot.
     - major
     - The tie is a T-switch whose middle node is held at VCM while it is off.
     - bench ``channel`` prints the mean tie current over its record (row
       ``mass_leak``, at most 20 pA at ff_hot)
   * - R6
     - The SC CMFB starts 0.15 to 0.2 V off and needs 12 to 14 periods.
     - major
     - The CMFB capacitors are preset to their working voltages while EN is low.
     - bench ``wake`` (row ``wake_cm``) and ``wake_states`` (from 0 V and VDD)
   * - R7
     - EN is the sequencer's only reset, so READY can rise with the bias at zero.
     - major
     - The bias gives OK. Every flop is cleared while EN or OK is low and the
       clear is released through two flops.
     - bench ``wake_glitch`` (10 ns EN low pulse); the Icarus reset test and the
       logic bench are not built yet (signoff/pending)
   * - R8
     - Fifteen channel runs of 600 cycles do not fit CI.
     - major
     - The record is 60 settling and 100 measured periods (design review F6).
       The sequencer runs as RTL in the channel, and the whole channel's cost is
       printed (design review F1).
     - bench ``channel`` prints transistors, timepoints and CPU per cycle; CI
       prints its wall time
   * - R9
     - High-voltage devices see 3.6 V between gate and source.
     - minor
     - The level shifters run from a drive rail one PMOS drop below VDDH (at
       most 2.96 V), with their wells on that rail, and the force switches have
       their wells on VFB, so no sg13_hv device sees more than 3.3 V; L is at
       least 0.6 um (NMOS) and 0.5 um (PMOS).
     - bench ``drivers`` (row ``hv_stress``, at most 3.3 V)
   * - R10
     - Electrodes are neither parked nor cut off while one supply is missing.
     - minor
     - The drivers park every electrode at VSS while VDD is absent, and the
       datasheet requires VFB never to exceed VDDH.
     - bench ``powerup`` (both supply orders, row ``park_vdd_missing``)
   * - R11
     - The quantizer's power line does not cover its noise and timing.
     - minor
     - Power lines of 120, 40 and 35 uW for the charge amplifier, lead and
       quantizer; the chain bench prints the core's power.
     - row ``power`` (bench ``channel``)
   * - S1
     - The overdrive rows are held on the schematic only, while the
       specification asks for the extracted core.
     - major
     - The core gets a configuration of kind analog whose quantizer bench runs
       on the extracted netlist at all three corners. Until then both overdrive
       rows stay pending.
     - not built yet (signoff/pending)
   * - F1
     - The whole channel stops with 'Timestep too small' at a 20 ns largest
       step, and a period costs 19 s of CPU at 2 ns (1550 timepoints, 622
       transistors, 250 of them in the idle sequencer).
     - blocker
     - The channel runs at a 2 ns largest step with KLU, and a run that stops is
       run once more at 1 ns and says so. The sequencer runs as its RTL through
       d_cosim, behind standard-cell buffers, and the phase generator is leaner.
       The stall itself is not removed; the runs of its search are in the
       design notes (Channel simulation).
     - bench ``channel`` prints ``timepoints_per_cycle`` (row
       ``channel_timepoints``), ``newton_per_timepoint``, ``cpu_per_cycle_s``
       and ``reruns``
   * - F2
     - The lead's b falls to 0.71 of its capacitor ratio in place, because Cb
       shares its charge with Cin and Cs when the lead switches.
     - blocker
     - The lead auto-zeroes during the force window. Cb keeps x[n-1] on a
       floating plate, Cin stays on the CDS output, and A = (Cin + Cb)/CF,
       b = Cb/(Cin + Cb), c = 0 are set by their values in place.
     - bench ``chain`` prints A, b and c at every corner and with mismatch
   * - F3
     - The CDS divider of 0.27 leaves about 3.4 mV rms of limit cycle at the
       quantizer.
     - major
     - The lead's input capacitance is cut to minimum MIM units (47 fF) and the
       CDS capacitor grows to 131 fF, for a divider of 0.70.
     - bench ``chain`` prints the divider; ``channel`` prints the limit cycle
       at the quantizer, read 1 ns before the strobe
   * - F4
     - The lead's offset reaches YP - YN multiplied by about 24.
     - major
     - The lead amplifier stores its own offset during the force window every
       period.
     - bench ``chain`` prints the offset with mismatch (row ``lead_offset``);
       ``mismatch`` prints ``offset_g``
   * - F5
     - rhigh delays spread from 0.59 to 1.60 times nominal over the corners.
     - major
     - rppd-MIM ramps, each read by a comparator against a divider of VDD.
     - bench ``phases`` (rows ``phases_margin``, ``phases_df_match``,
       ``phases_ds_match``); ``residue`` runs on the real phase generator
   * - F6
     - The channel record began 10 periods after READY and held 40 periods,
       inside the wake-up ring.
     - major
     - The record starts 60 periods after READY and holds 100.
     - bench ``channel`` and ``mismatch`` arguments
   * - F7
     - 10 nF on the chip side of the 1 kOhm hid the reference impedance, and
       the power left out VFB.
     - minor
     - VCM and VFB reach the chip through 1 kOhm with only the on-chip
       decoupling, and the power counts VDD, VDDH and VFB.
     - ``benches/top_bench.spice``; bench ``channel`` (``power_uw``)
   * - F8
     - The drivers drew nothing from VDDH, and VFB carried switching current.
     - minor
     - Level shifters on a drive rail made from VDDH alone, and break-before-make
       between the VCM and VFB switches.
     - bench ``drivers`` (row ``hv_stress`` at every corner)
   * - F9
     - Some met figures did not measure what their rows say.
     - minor
     - The overdrive at the search's floor is reported as the search step, the
       wake common mode is read at the first CDS sample, and the mass leak is
       taken from the running channel.
     - benches ``quantizer``, ``wake``, ``wake_states``, ``channel``
       (``mass_leak_pa``)
   * - P1
     - With the first cut's amplifier speed the timing margins do not hold at
       the extremes of the rppd-MIM delays.
     - major
     - D_S moves to about 285 ns at tt, and the amplifier's own settling time
       constant is held at or below about 30 ns with the final CDS load.
     - bench ``chain`` prints both margins in units of its own tau at every
       corner
   * - P2
     - Level shifters on VDDH put 3.6 V across their devices at VDDH = 3.6 V.
     - major
     - A stacked shifter cannot meet 3.3 V once drain and source to bulk count,
       so the shifters run on one drive rail made from VDDH alone, one PMOS drop
       below it, with their wells on that rail.
     - bench ``drivers``, also with VFB and with VDD at 0 V
   * - P3
     - The density budget did not close with a 100-period record.
     - major
     - c = 0 from the auto-zeroing lead and T0 near 50, so the table carries
       0.010 for finite loop gain and 0.007 for the estimator.
     - ``model/loop_study.py`` on the chain's measured figures; row
       ``density_diff_tt``
   * - P4
     - The phase generator's transistor budget did not fit what it must hold.
     - minor
     - About 80 transistors are budgeted; the whole channel's accepted
       timepoints a period are a counted row.
     - row ``channel_timepoints``
   * - C1
     - At 1.32 V and -40 C OK fell as the bias settled, so READY never rose.
     - major
     - OK's pull-up is a half copy of the bias current.
     - rows ``bias_ok``, ``bias_ok_early`` (``startup``) and
       ``wake_time_cold_high`` (``wake``)
   * - D1
     - The README did not state the ripple failure, that the density figure
       is noiseless, the noise figure's mass load or when DOUT counts.
     - minor
     - The README states each.
     - README (Results, Use)
   * - C2
     - At 1.08 V and 85 C, at the running common mode, noise read 0.0501
       aF/rtHz at ff.
     - major
     - XRPC and XRPH at 0.9 of their length give the output cascodes headroom.
     - row ``noise_low_hot`` (bench ``noise``)
