=====================
TONIC design review
=====================

1 Scope
=======

The plan was reviewed before design work started, and the findings were
folded into the plan. This table restates each finding for the SKY130 VCT
as it is now built, with the failing case, its severity, what the design
does about it and the run or test that covers it. A finding whose part is
not built yet is marked as not covered yet. The SG13G2 cell, the gyrator
and the ramp are not built in this release.

2 Findings of the plan review
=============================

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 1
     - high
     - With M3 on the grounded substrate, the folded column at ss_cold
       (ss, -40 C, 1.71 V) gave at most 7.7 uS with both references at the
       rails, so no code reached 20 uS.
     - M3, M4 and the replica's M3R are nfet_01v8_lvt, each in an isolated
       p-well with bulk tied to source. M1 and M2 are 160/1 with 16
       fingers. The input common mode is 0.65 V.
     - The vct bench at ss_cold (gm_hi_us, gm_err_pct), and the headroom
       case of the sizing report (Gm at the top code and the saturation
       margin of every column device at ss_cold).
   * - 2
     - high
     - A replica that sees the trimmed reference moves its other reference
       to hold its current, so the string spanned only 14.4 to 16.9 uS.
     - The replica diode M3R sets vc2r, the top of the string. The string
       drives only the gates of M3 and M4 through the tap tree, so the
       replica never sees the code.
     - window_low and window_high at every corner.
   * - 3
     - high
     - The untrimmed spread was 1.46 to 1.70 over the corners, and ngspice
       drops the temperature coefficient of res_xhigh_po, so silicon
       spreads further than simulation shows.
     - The bias resistor and the trim string are both n+ diffusion
       (res_generic_nd), whose coefficient ngspice keeps. The measured
       spread of Gm at one code is 1.17 over the five corners (code 15:
       29.2 to 34.7 uS). The law has 3 coarse steps (about 9.6 %), 7 fine
       steps (about 4.7 %) and 5 coarse steps. `tonic::size` and its
       spread table are not built yet.
     - gm_trimmed and the window rows at every corner. The spread table
       and the hand coefficient test are not covered yet.
   * - 4
     - high
     - The ramp's gain goes as C/Gm, and the locked corners pair high
       resistance with high capacitance, so its untrimmed gain spreads by
       1.7 to 2.2.
     - Not built yet. The plan biases the ramp's VCT from a switched MIM
       resistor.
     - Not covered yet (ramp_gain).
   * - 5
     - high
     - A constant-gm bias without start-up came up dead from a fast supply
       ramp, while its DC operating point showed the live state.
     - Start-up branch (MS1, MS2 pull-up, MS4 mirror pull-down, MS3 pulls
       p1 low while n1 is dead) and ibias_en. The vct bench ramps the
       supply in 1 us and 1 ms and pulses ibias_en, and reads the bias
       current as the voltage on the bias resistor.
     - spec startup at every corner, and fault no_startup.
   * - 6
     - high
     - At sf_hot the two columns drew 14.3 uA at 20 uS, leaving almost
       nothing for the rest, and the quoted hand equation was 13 %
       optimistic because g1 left out gmb1 and gds1.
     - The corrected g1 is in `tonic::hand::g1`. The replica is 1/16 of a
       column. The columns still need about 2.6 uS/uA a branch at sf_hot,
       so supply_current is not met at ff_hot and sf_hot.
     - spec supply_current at every corner (open), the current budget of
       the sizing report, and the hand calculation test of g1.
   * - 7
     - medium
     - With the output on M2's drain and M1's drain at the mirror diode,
       CMRR ran from 28 to 60 dB over the output voltage.
     - PMOS cascodes MC1 and MC2 (pfet_01v8_lvt, bulk to own source) hold
       both input drains, and their gate vcas tracks the replica's drain.
     - Not covered yet: the cmrr figure is not printed by the bench.
   * - 8
     - medium
     - Measured inside the loop, C/(g1 g2) equals Zin/jw term for term.
     - Not built yet (gyrator).
     - Not covered yet (gyrator_inductance).
   * - 9
     - medium
     - The model's source-to-well current falls with temperature, and the
       cold corner sees the most forward bias, so a hot-only check passed
       a design that failed at ss_cold.
     - The forward bias of M1 at ss_cold is about 0.39 V (s1 at 1.04 V,
       input at 0.65 V). The junction check is not built yet.
     - Not covered yet (junction).
   * - 10
     - medium
     - tcltest's runAllTests exits 0 with failed and skipped tests.
     - The test runner counts a skip as a failure unless it is a listed
       miss, and exits with its result.
     - runner.test, with a failing case in a child tclsh.
   * - 11
     - medium
     - half_width_input lowered Gm by 15 % but failed window_high only
       where the top code was under 33 uS, while it dropped CMRR by far.
     - Not built yet.
     - Not covered yet (fault half_width_input).
   * - 12
     - low
     - Three ngspice starts a bench run spend most of the sign-off time on
       loading models.
     - The vct bench starts ngspice twice a run (the code table and the
       trimmed point), each about 2 s on this machine.
     - The CI time of each landing.

3 Cases of the second plan review
=================================

The cases of the second review are listed in the following table, each
with the shortest run that was made for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - No.
     - Case
     - Result
     - Status
   * - 1
     - Each trim step follows the ratio of the string's resistance to the
       bias resistor's, so two resistor types with opposite temperature
       coefficients change the step over temperature, unseen in ngspice.
     - Held for the plan. The string and the bias resistor are now the
       same unit of res_generic_nd. At tt the fine step from code 6 to 7
       is 4.9 % at -40 C, 4.8 % at 27 C and 4.5 % at 85 C.
     - fixed
   * - 2
     - The replica needs the input common mode, which the cell cannot
       know, so Gm moves when the user's common mode differs from the
       one designed in.
     - The replica's input device is split in two halves with their bulks
       on inp and inn, so the replica sits at the applied common mode. At
       tt and code 8, Gm is 20.9 uS at 0.60 V, 20.2 uS at 0.65 V and
       19.6 uS at 0.70 V, because the forward bias still changes gmb/gm.
       The vct bench runs at 0.65 V only.
     - still open (listed)
   * - 3
     - An unloaded gyrator can ring or oscillate while its .ac figure
       still passes.
     - The gyrator is not built. Its bench must kick the unloaded port
       with a current pulse at every corner and print no l_err_pct when
       the ringing does not decay.
     - not built yet (listed)
   * - 4
     - With standard-threshold PMOS cascodes, M1 and M2 have no
       drain-source voltage left at ss_cold at the top code.
     - Held for the plan. The cascodes are pfet_01v8_lvt in source-tied
       wells. At ss_cold and code 15, with the output held from 0.2 to
       0.6 V, M1 and M2 keep at least 0.16 V of drain-source voltage
       above VDSAT and MC2 at least 0.18 V. At ff_hot MC2's margin falls
       to 0.02 V at 0.6 V.
     - fixed
