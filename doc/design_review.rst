=====================
TONIC design review
=====================

1 Scope
=======

The plan was reviewed before design work started, and the findings were
folded into the plan. Section 2 restates each finding for the SKY130 VCT
as it is now built, with the failing case, its severity, what the design
does about it and the run or test that covers it. A finding whose part is
not built yet is marked as not covered yet. Section 3 answers the cases
of a second review of the plan, section 4 gives the open weaknesses,
sections 5 to 7 give the reviews of the changes made since, section 8
the review of the first drawn cell, section 9 the review of the
change of the trim string and bias resistor to res_xhigh_po, section 10
the review of the regulated source nodes, section 11 the review of
the netlist that sign-off simulates, made to bring CI back inside its
budget, section 12 the review of the signal path, section 13 the
budget of the untrimmed spread, and section 14 the review of the
spread plan with the second repair of the CI time. The SG13G2 cell,
the gyrator and the ramp are not built in this release.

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
     - The vct bench at ss_cold (window_high 28.25 uS in the sign-off
       run named in section 8), and section 3 of the SKY130 VCT sizing
       report on the RC-extracted netlist. There, at ss_cold and code 15,
       every device of both columns stays at least 149 mV above VDSAT
       with the output at 0.2, 0.4 and 0.6 V. At ss_hot M1 and M2 keep
       only 17 and 10 mV (section 8).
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
       (res_generic_nd), whose coefficient ngspice keeps. On the
       RC-extracted netlist Gm at code 15 spreads from 22.38 uS (ss_hot)
       to 34.34 uS (ss_cold_rlow) over the seven corners, a ratio of
       1.53. The law has 3 coarse steps (about 10 %), 7 fine steps
       (4.7 to 4.9 % at tt from -40 to 85 C) and 5 coarse steps.
       `tonic::size` and its spread table are not built yet.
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
     - spec startup at every corner (99.999 to 100 %), and fault
       no_startup, which the sign-off run catches (startup between
       -0.052 and -0.001 % at the five corners).
   * - 6
     - high
     - At sf_hot the two columns drew 14.3 uA at 20 uS, leaving almost
       nothing for the rest, and the quoted hand equation was 13 %
       optimistic because g1 left out gmb1 and gds1.
     - The corrected g1 is in `tonic::hand::g1`. The replica is 1/16 of a
       column. On the RC-extracted netlist the columns alone draw
       17.79 uA at ss_hot, 15.65 uA at ff_hot and 15.09 uA at sf_hot at
       the trimmed code, so supply_current is not met there (19.26,
       17.52 and 16.73 uA against 15 uA). Section 4 gives the three
       attempts.
     - spec supply_current at every corner (open), section 4 of the
       sizing report (budget at every corner), and the hand calculation
       test of g1. Gm by hand from the operating point agrees with Gm
       from .ac within 6 % at every corner in the same report.
   * - 7
     - medium
     - With the output on M2's drain and M1's drain at the mirror diode,
       CMRR ran from 28 to 60 dB over the output voltage.
     - PMOS cascodes MC1 and MC2 (pfet_01v8_lvt, bulk to own source) hold
       both input drains, and their gate vcas tracks the replica's drain.
     - Not covered yet: the cmrr figure is not printed by the bench.
       A run outside the bench gave at least 42.2 dB over the output
       range at every corner (section 7).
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
with the shortest run that was made for it. The sign-off figures come
from ``signoff run signoff/vct_sky130.toml`` on the extracted netlist
(signoff 1.6c, 2026-12-24), and the sizing figures from the SKY130 VCT
sizing report, whose section 1 names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 42 24

   * - No.
     - Case
     - Result
     - Status
   * - 1
     - Each trim step follows the ratio of the string's resistance to the
       bias resistor's, so two resistor types with opposite temperature
       coefficients change the step over temperature, unseen in ngspice.
     - Held for the plan. The string and the bias resistor are now the
       same unit of res_xhigh_po, 0.35 x 2 um (section 9). On the
       RC-extracted netlist at tt the largest fine step is 4.72 % at
       -40 C, 4.60 % at 27 C and 4.60 % at 85 C, and the largest coarse
       step 83.37, 80.67 and 81.44 % (sizing report, section 5). The
       runs leave out the body's temperature coefficient (finding 20),
       so these figures show that the heads and the transistors keep the
       steps, not that the resistor does. The ratio of two like units
       holds by construction, up to mismatch.
     - fixed
   * - 2
     - The replica needs the input common mode, which the cell cannot
       know, so Gm moves when the user's common mode differs from the
       one designed in.
     - Held for the plan, and only partly fixed. The replica's input
       device M1R takes its bulk from node cm, the midpoint of two
       resistor chains from inp and inn, so the replica's current follows
       the applied common mode (sections 6 and 7). Gm still
       moves, because the forward bias of M1 and M2 sets gmb/gm. At the
       code trimmed at 0.65 V on the RC-extracted netlist of commit
       5f4d715, Gm at 0.60 and 0.70 V is off 20 uS by up to +5.94 % at
       ss_cold (21.19 uS at 0.60 V) and -6.40 % at fs_cold (18.72 uS at
       0.70 V). The bench prints it as gm_cm_err_pct, judged by the
       project's own binding row gm_common_mode, which misses at six of
       the seven corners. A fix must move M1's gate with the input
       common mode. Since the change of section 10 the gates of M1, M2
       and M1R sit one VGS below cm, and the sources are held by the
       regulation loops. Gm at 0.60 and 0.70 V then stays within
       +2.4 and -2.7 % of Gm at 0.65 V on the RC-extracted netlist, and the
       row, which judges against 20 uS, misses only at ss_cold_rlow
       (-4.08 % at commit cfec6d8).
     - still open (own row gm_common_mode, listed)
   * - 3
     - An unloaded gyrator can ring or oscillate while its .ac figure
       still passes.
     - The gyrator is not built. Its bench must kick the unloaded port
       with a current pulse at every corner and print no l_err_pct when
       the ringing does not decay. The rule is in the open row
       tonic:cell:gyrator_sky130.
     - not built yet (listed)
   * - 4
     - With standard-threshold PMOS cascodes, M1 and M2 have no
       drain-source voltage left at ss_cold at the top code.
     - Held for the plan. The cascodes are pfet_01v8_lvt in source-tied
       wells. At ss_cold and code 15, with the output held at 0.2, 0.4
       and 0.6 V, M1 and M2 keep at least 186 mV above VDSAT and MC2 at
       least 155 mV on the RC-extracted netlist (sizing report, section
       3). At ff_hot MC2 keeps only 45 mV and at sf_hot 64 mV, which is
       the open weakness of section 4, and at ss_hot M1 and M2 keep only
       21 and 15 mV at code 15, where Gm still reaches 29.98 uS.
     - fixed

4 Open weaknesses and attempts
==============================

The supply-current row is missed at the hot corners. The two columns
alone need more than 15 uA at 20 uS at 85 C, because Gm per unit of
column current is about 3.1 uS/uA a branch at 27 C and falls as the
thermal voltage rises. The following attempts were run on the schematic
netlist with benches/sizing.tcl, each with one change to the sizes file
of the release.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - No.
     - Change
     - Result
     - Kept
   * - 1
     - Bias resistor doubled to 66 units, to halve the bias current.
     - The untrimmed spread of Gm over the five corners rose to 1.35,
       too wide for the trim law. Run in an earlier session, whose report
       was not kept.
     - no
   * - 2
     - M1, M2, M3, M4 and the replica's M1RA, M1RB and M3R twice as
       wide, for deeper weak inversion.
     - Gm at code 8 at tt rose from 20.21 to 20.34 uS. Supply less
       string 14.85 uA at tt, 17.50 uA at ff_hot and 16.79 uA at sf_hot
       (sizes of commit f77802c on the same netlist 14.82, 17.35 and
       16.83 uA).
     - no
   * - 3
     - M1, M2 and the replica halves at L 0.5 um, and at L 2 um.
     - At L 0.5 um supply less string 19.16 uA at ff_hot, and at
       L 2 um 18.49 uA. Both worse than L 1 um.
     - no

The row stays open with its best figure, 17.52 uA at ff_hot on the
extracted netlist. Meeting it needs a column with more Gm per unit of
current, which is a change to the architecture.

The second weakness is the headroom of MC2 at ff_hot. At code 15 and an
output of 0.6 V, M2 and MC2 share about 100 mV above their VDSAT. A
wider MCB (5/0.5, two fingers) raised vcas and gave MC2 54 mV, and RX
lengthened from 60 to 73 um gave MC2 59 mV. Both left M1 and M2 below
50 mV at sf_hot at the top code, so MCB stayed at 2.5/0.5. With the
res_xhigh_po bias of section 9, RX is 40 um, which gives M1 the headroom
it needs at ss_hot and leaves MC2 45 mV at ff_hot. The CMRR row that
would show the cost is not measured yet.

5 Review of the bias, replica and cascode change
================================================

The change that answered the second review (one resistor unit for the
bias resistor and the string, replica input halves with their bulks on
inp and inn, lvt cascodes in source-tied wells, and the start-up branch
with ibias_en) was reviewed again by a reviewer who had only the
specification, the change and the schematic netlist. Each case was run
in ngspice on the schematic netlist at the corners named. The findings
are listed in the following table with what the design does about them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 32 18

   * - No.
     - Severity
     - Case
     - Action
     - Status
   * - 1
     - low
     - The start-up branch starts the bias at every corner after 1 us
       and 1 ms ramps and after an ibias_en pulse, and with MS3 removed
       the bias stays dead. Once running, MS1 and MS2 draw 0.2 uA at
       ff_hot, 43 % of the core current.
     - None. Longer MS1 and MS2 would save at most 0.2 uA of a row that
       is missed by 2.8 uA.
     - holds
   * - 2
     - medium
     - The fine step stays at 4.4 to 5.3 % over temperature and process,
       but the coarse steps reach 11.1 %, so a part whose target falls
       in codes 0 to 5 or 12 to 15 cannot be trimmed to 3 %. sf_hot
       trims to code 5, next to the coarse region.
     - The law belongs to `tonic::size` (tonic:tool:size). gm_trimmed_mc
       passes its 40 samples at tt.
     - open (tonic:tool:size)
   * - 3
     - high
     - Supply current 17.35 uA at ff_hot and 16.83 uA at sf_hot on the
       schematic netlist. The M3 follower costs a factor of about 1.95 in
       Gm per unit of current.
     - Three attempts in section 4 did not lower it. A lower-impedance
       drive of s1 and s2 is a change to the architecture.
     - open (supply_current)
   * - 4
     - high
     - Gm falls by about 0.6 % per 10 mV of input common mode at a fixed
       code, -5.3 % at ss_cold and 0.70 V. At ss_cold MPR keeps only
       19 mV above VDSAT (6 mV at 0.70 V).
     - Judged by the own row gm_common_mode. Four times wider MP1, MP2
       and MPR moved the worst error at ss_cold on the schematic netlist
       only from -5.3 to -4.7 %. They were taken later for CMRR
       (section 7).
     - open (gm_common_mode)
   * - 5
     - medium
     - At ff_hot, code 0 and an output of 0.6 V, MC2 is 8 mV short of
       saturation.
     - RX lengthened from 60 to 73 um and a wider MCB both raise vcas,
       but either leaves M1 and M2 under 50 mV above VDSAT at sf_hot at
       the top code, so neither was taken (section 4).
     - open
   * - 6
     - high
     - With the replica's bulks split on inp and inn, the half on the
       lower input sees the whole single-ended swing, and its junction
       current reaches 1.65 % of its drain current at sf_hot for 0.1 V
       differential (with xschem's default diffusion areas). The
       schematic netlist carries no diffusion areas, so a junction check
       on it would test nothing.
     - The replica's input device M1R now takes its bulk from the
       sensed common mode, which carries no signal swing (section 6).
       The junction row is judged on the extracted netlist, which
       carries the drawn areas.
     - fixed in the circuit, row not printed yet (junction)
   * - 7
     - high
     - The split replica makes the output compress with the square of
       the input, so the linearity error is 3.47 % at ss_cold and 1.97 %
       at fs_cold against 1 %. With the replica's bulk on the common mode
       it is 0.45 % and 0.54 %.
     - Replica bulk on the sensed common mode (section 6).
     - fixed in the circuit, row not printed yet (linearity)
   * - 8
     - low
     - Each source-tied cascode well adds about 20.6 fF and under 1 pA of
       leakage at 85 C, and the MC2 drain stays at least 79 mV below its
       well.
     - None.
     - holds

6 Common mode for the replica
=============================

The replica's input device needs the input common mode on its bulk.
Three ways were tried, and the following table gives the linearity
error over +-100 mV and the CMRR at 1 kHz with the output at 0.65 V.
Every run used the schematic netlist at the five corners and the codes
trimmed for the vcm version (tt 7, ss_cold 7, ff_hot 9, sf_hot 5,
fs_cold 10). The first two rows come from the reviewer's runs and the
third from the same decks run on the sensed version. The decks were not
kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Replica bulk
     - Linearity error (%)
     - CMRR (dB)
     - Kept
   * - Two halves on inp and inn
     - 0.48 to 2.99
     - 42.2 to 88.9
     - no
   * - Input port vcm, held while the inputs' common mode moves
     - 0.24 to 0.31
     - 28.6 to 37.3
     - no
   * - Node cm, the midpoint of two chains of three res_xhigh_po units
       (L 60 um) from inp and inn
     - 0.24 to 0.31
     - 42.2 to 58.8
     - yes

The vcm port was reviewed by a reviewer who had only the specification,
the change and the schematic netlist. Its findings are listed below with
what the design did about them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - No.
     - Severity
     - Case
     - Action
     - Status
   * - 1
     - low
     - With balanced drive the linearity error is 0.24 to 0.31 % at the
       five corners.
     - Kept by the sensed common mode.
     - holds
   * - 2
     - high
     - With one input tied to the common mode, the error is 10.1 to
       15.0 %, and even an ideal common-mode sense leaves 1.4 to 2.3 %,
       because Gm moves with the common mode.
     - A block must drive both inputs in antiphase. The rule is in the
       README and in the open row of the gyrator.
     - open (gyrator not built)
   * - 3
     - high
     - CMRR with vcm held is 28.6 to 37.3 dB against 40 dB.
     - The port was removed for the sensed common mode.
     - fixed
   * - 4
     - high
     - Gm moves 0.24 to 0.40 % per mV of difference between vcm and the
       true input common mode.
     - No vcm port is left to differ. The offset of node cm comes only
       from M1R's bulk current through the chains (section 7).
     - fixed
   * - 5
     - medium
     - A vcm driver of 10 Mohm shifts vcm by 16.9 mV at sf_hot.
     - No vcm port.
     - fixed
   * - 6
     - medium
     - The schematic netlist has no diffusion areas, and the model then
       gives a junction current that falls with temperature, 6.15 % of
       the replica current at ss_cold.
     - The junction row is judged on the extracted netlist.
     - open (junction not printed yet)
   * - 7
     - low
     - Start-up and ibias_en recover within about 1 us of vcm arriving.
     - None.
     - holds


7 Review of the common-mode sense
=================================

The sensed common mode was reviewed by a reviewer who had only the
specification, the change and the schematic netlist. The reviewer ran
each case in ngspice on the schematic netlist and on a copy with
diffusion areas added to every transistor. Its findings are listed in
the following table with what the design did about them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - No.
     - Severity
     - Case
     - Action
     - Status
   * - 1
     - low
     - The linearity error over +-100 mV is at most 0.64 % (ss_cold,
       input common mode 0.60 V), and node cm moves by less than 1 uV
       over the sweep.
     - None.
     - holds
   * - 2
     - high
     - CMRR at 1 kHz at ss_cold with the output at 0.2 V is 29.1 dB on
       the schematic netlist and 33.9 dB with areas. vc2r rises by
       0.237 V per volt of common mode and leaves MPR 0.147 V against
       the 0.130 V it needs, so the replica current falls with the
       common mode, and M6 at 0.2 V copies only 0.874 of M5's current.
     - MP1, MP2 and MPR are four times wider (8/4 with 4 fingers, and
       25.6/4 with 12), which lowers MPR's saturation voltage. On the
       extracted netlist at the trimmed codes the worst CMRR over 0.2,
       0.4 and 0.6 V is 42.2 dB at ss_cold (34.8 dB before), and at
       least 48.2 dB at the other corners. Longer M5 and M6 (40/2) gave
       45.9 dB but add delay at the mirror, which the gyrator's
       stability cannot spare (second review, case 3), so they were not
       taken. The runs used the reviewer's CMRR deck and were not kept.
     - fixed in the circuit, row not printed yet (cmrr)
   * - 3
     - medium
     - With areas, M1R's bulk current moves cm by at most 1.23 mV
       (sf_hot), worth 0.31 % of Gm. The schematic netlist without areas
       gives 9.5 mV at ss_cold and a replica junction current of 2.4 %.
     - Rows are judged on the extracted netlist, which carries the
       drawn areas.
     - holds on the extracted netlist
   * - 4
     - medium
     - The chains load each input with 0.33 to 0.51 uS. By hand, a
       5 pF node gets a pole at 11 to 15.5 kHz, and a 5 pF, 20 uS
       gyrator's Q at 200 kHz is limited to 13 to 18. The inductance
       taken from Im(Z) is not changed.
     - Longer chains cost area (about 1360 um of res_xhigh_po a side
       for 10 Mohm). Left for the gyrator and ramp, whose benches are to
       report Q and droop beside L.
     - open (gyrator and ramp not built)
   * - 5
     - low
     - A 1 % longer chain on one side raises the linearity error from
       0.600 to 0.655 % at ss_cold and moves CMRR by at most 0.1 dB.
     - None.
     - holds
   * - 6
     - low
     - The chains put about 100 nV/rtHz on cm, which adds at most
       43 nV/rtHz at the input against 521 to 1756 nV/rtHz in all.
     - None.
     - holds
   * - 7
     - low
     - After 1 us and 1 ms supply ramps and an ibias_en pulse, the bias
       settles to 100.00 % at every corner. Node cm is kicked to 0.71 to
       0.95 V and recovers in about 45 ns.
     - None.
     - holds

8 Review of the first drawn cell
================================

The first drawn cell (commit 0a39e8a) was run again outside the project
on a clean clone, with a 300-sample mismatch run at tt and at six
crossings of the specification's ranges. The findings are listed in the
following table in the project's words, each with what the project did
about it and the run or test that now covers it. The sign-off figures
are from ``signoff run signoff/vct_sky130.toml`` in .ci/run on a clean
clone of commit 5f4d715 (two cores, 32 minutes for the whole job), the
mismatch figures from ``signoff sim signoff/vct_sky130.toml vct --corner
tt --samples 300`` on the same tree, the crossing figures from the
crossings report, and the RC figures from copies of the extracted
netlist named below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 13
     - high
     - The sizing report failed on a clean clone, because ngspice's note
       "ven: dc value used for op" on standard error was written into
       the middle of the value line of vds_m1_2 in the merged log.
       Whether it happens depends on how the machine interleaves the two
       streams.
     - The runner writes standard output to deck.out and standard error
       to deck.err, takes figures from deck.out alone and searches both
       for faults and failed measures.
     - spice-3.9, where a stand-in ngspice writes the note between the
       two halves of a figure line (the runner of 0a39e8a rejects it
       with the exact text of the CI failure), spice-2.14 on the merged
       text, which must still fail, and spice-2.15 to 2.17 on faults
       found on standard error. .ci/run on a clean clone.
   * - 14
     - high
     - The trim string and the bias resistor are res_generic_nd, where
       the statement of work names res_xhigh_po for the SKY130 string.
     - Changed after this review: both are one res_xhigh_po unit of
       0.35 x 2 um (section 9).
     - emit-2.8 and emit-3.9, and the sizing report, section 5.
   * - 15
     - high
     - The plain follower M3 passes about half of gmb1 to the column, so
       supply current misses 15 uA at the hot corners.
     - Changed after this review: each source is held by a flipped
       voltage follower (section 10). Before it, on the RC-extracted
       netlist, the supply current less the string was 19.26 uA at
       ss_hot, 17.52 at ff_hot and 16.73 at sf_hot. After it, at most
       11.66 uA at ff_hot
       (sizing report of commit cfec6d8).
     - supply_current at seven corners (met).
   * - 16
     - high
     - n+ diffusion's positive coefficient makes hot with slow passives
       the low-Gm case, which no locked corner held, and slow and cold
       with fast passives trims onto a coarse step.
     - The locked corners ss_hot and ss_cold_rlow are copied and signed
       off. At ss_hot the window ends at 22.38 uS (code 15) and the
       trimmed Gm is +3.69 % at code 14. There, at code 15, M1 and M2
       keep only 17 and 10 mV above VDSAT (sizing report, section 3), so
       the top of the window is set by headroom as well as by the bias
       resistor. At ss_cold_rlow the trimmed Gm is +0.86 % at code 7.
       The crossings run finds a miss at every one of the 34 crossings:
       gm_common_mode at 30, window_high at 18, supply_current at 17
       and gm_trimmed at 4. At ff and fs, 85 C, 1.71 V with slow
       passives the window ends at 21.04 and 19.92 uS (23.1 and
       25.4 uS on 0a39e8a without wire resistance), and the worst
       crossing is fs, 85 C, 1.89 V with slow passives (window top
       18.69 uS, trimmed Gm -6.54 %, 21.76 uA). After the resistor
       change of section 9 the window at ss_hot ends at 29.98 uS and
       the trimmed Gm there is +0.90 % at code 12 (sizing report).
     - gm_trimmed, window_low and window_high at seven corners (open
       for gm_trimmed and window_high), and the project's crossings run
       (``make crossings``), whose misses stand on the open list as
       tonic:crossing rows.
   * - 17
     - high
     - Mismatch moves some samples at tt onto a coarse step of about
       9 %, and the locked mismatch row ran at tt alone.
     - gm_trimmed_mc runs 40 samples at each of the seven corners.
       32 of the 280 samples miss +-3 %: 12 at ss_hot, 11 at fs_cold,
       3 at ss_cold, 3 at ss_cold_rlow, 2 at tt and 1 at ff_hot. In the
       300-sample run at tt, 25 samples miss (-4.65 to +4.67 %), all on
       codes 12 to 14, where the law's steps are coarse. The 23 of them
       beyond the sign-off seeds stand on the open list as tonic:mc
       rows. The fine region is to be sized for the spread plus 3 sigma
       of mismatch by the trim law, which is not built yet. After the
       resistor change of section 9 the 300-sample run at tt has no
       miss, and the sign-off run one miss in 280 (ss_hot sample 25).
     - gm_trimmed_mc at seven corners (open), and a fresh 300-sample
       run at each review.
   * - 18
     - medium
     - Extraction was capacitance only, where the statement asks for
       Magic's RC extraction.
     - The vct cell is extracted with parasitics = "rc", and the pex
       note on missing resistance is gone. The extracted netlist then
       has 5390 wire resistors and about 2400 equations, and every
       bench run seeds it with the schematic's operating point at the
       same corner (see below).
     - pex, and every row on the RC netlist.
   * - 19
     - medium
     - Gm at the trimmed code moves by more than 3 % over an input
       common mode of 0.60 to 0.70 V, and the project's row was a
       stretch row.
     - gm_common_mode is a binding row of signoff/vct_sky130.toml with
       the +-3 % of gm_trimmed. It missed at six of seven corners,
       from -6.40 % at fs_cold to +5.94 % at ss_cold. After the change
       of section 10 it misses only at ss_cold_rlow (-4.08 % at commit cfec6d8).
     - gm_common_mode at seven corners (open).

Resistance in the extraction also moved Gm. At tt and code 8 the
RC-extracted netlist gives 17.40 uS where the capacitance-only
extraction gave 19.71 uS. In copies of the RC netlist with chosen wire
resistors set to 1 mohm, the inner nets of the bias resistor and string
chains gave 18.81 uS, and all wire resistors 19.71 uS. Each inner net of
those chains carries about 0.63 kohm of wire resistance. The kit's model
of res_generic_nd holds only the body between its terminals, so what
lies between a 5.7 kohm unit's body and its contacts is added by the
extraction alone. The bias resistor is therefore about 11 % larger than
its units, and the top code no longer reaches 28 uS at tt, ff_hot,
fs_cold and ss_hot. The res_xhigh_po unit of finding 14 carries its
head resistance in the model, and the change of the cell resizes for it.

The crossings run and the sizing report write their model headers with
``tonic::corners::header``, not with signoff's. At each of the seven
sign-off corners the sizing report gives the same trimmed code, Gm at
that code and window to the last printed digit as the sign-off run of
section 8, which checks that header against signoff's own.

The RC netlist made each bench run about twenty times slower, because
every Newton iteration factors a larger and denser matrix (about 20 ms
against 0.1 ms) and the operating point from zero took about 400
iterations through gmin stepping. The bench was changed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - A seed run of the schematic netlist at the same corner and
       code 8 gives a .nodeset for every inner net that both netlists
       hold.
     - The operating point of the RC netlist then takes about 30
       iterations and no gmin stepping.
   * - Gm is the real part of the output current for 1 V of
       differential input in .ac at 1 Hz, in the table and at the
       trimmed code.
     - A two-point DC slope over 10 mV differences two currents that
       each carry the solver's current tolerance. In one 16-code table
       on the RC netlist the slope differed from .ac by up to 0.14 % at
       the default tolerance and by 2e-5 at reltol 1e-5, while .ac moved
       by 2e-6 between the two.
   * - Start-up transients step at 0.5 and 5 us in place of 0.1 and
       1 us.
     - At tt the three start-up ratios moved by at most 0.013 %
       (99.898 against 99.911 % after the enable pulse), and the
       no_startup fault still reads -0.007 %. The point run fell from
       100 to 40 s.
   * - A mismatch sample walks from code 8 toward the target, one code a
       step, and prints only code and gm_err_pct.
     - Only gm_trimmed_mc is judged on samples. A sample takes about
       5 s, where a corner's full run takes about 55 s. The walk is
       refused where Gm does not rise with the code, and the corner's
       full table still checks the whole law.

9 Review of the resistor change
===============================

The trim string and the bias resistor are now one unit of
res_xhigh_po_0p35, 0.35 um wide and 2 um long, as the statement of work
names for the SKY130 string. The bias resistor holds 11 units and the
string 35, so each trim step is a ratio of like units. The changes to
the cell are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - RB of 11 units and the string of 35 units, all 0.35 x 2 um
       res_xhigh_po (14.54 kohm a unit at tt in the runs).
     - One unit for both, so every step follows a ratio of like units.
       The emit step refuses a bias or string unit of any other device.
   * - Trim law {9 1 1 1 1 1 1 1 1 1 1 1 1 1 13}, from the top code
       down: one coarse step at each end and 13 fine steps between.
     - The untrimmed Gm spreads by 1.37 over the seven corners. The
       13 fine steps of 4.6 to 4.9 % span 1.78, so at every corner the
       target lies at least 8.9 % inside the fine region, which leaves
       room for mismatch. The two coarse steps, about 80 and 47 %, set
       the window.
   * - MNT 1.1/4 (was 3/4) and MPR 16.8/4 with 8 fingers (was 25.6/4
       with 12).
     - The string current sets the fine step. MPR feeds both the
       replica and the string, so it was cut with the string current to
       keep the replica's share.
   * - RX 0.35 x 40 um (was 60 um).
     - The cascode bias rises with the replica current through RX. At
       ss_hot and code 15, M1 had about 30 mV of VDS before the cut on
       the schematic netlist.
       With RX at 40 um the window top at ss_hot is 29.98 uS.
   * - The layout compacted from 61537 to 12230 um2 (bounding box):
       channels shared by neighbouring rows, tracks packed by the left
       edge, metal4 spines over the rows, and the long resistors turned
       across their rows.
     - Toward the stretch row area (10000 um2).

The change was run on the RC-extracted netlist. The sizing report
(commit f4f1201) trims every corner to within 2.1 % of 20 uS and gives a
window from at most 9.95 uS to at least 29.98 uS. The other runs of the
change are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Run
     - Result
   * - ``signoff run signoff/vct_sky130.toml`` in .ci/run on a clean
       clone of commit f4f1201 (two cores, 30 minutes for the whole
       job)
     - gm_trimmed, window_low, window_high and startup met at all seven
       corners, the trimmed Gm from -2.06 % (ff_hot) to +1.55 %
       (fs_cold). gm_trimmed_mc: 279 of 280 samples within +-3 %, the
       miss -3.50 % at ss_hot sample 25 on code 14, the top of the fine
       region. supply_current up to 18.25 uA (ss_hot) and
       gm_common_mode from -4.45 to +6.54 % stay open.
   * - ``signoff sim signoff/vct_sky130.toml vct --corner tt --samples
       300`` on commit 7f68988
     - All 300 samples within -2.31 to +2.39 %, on codes 4 to 12, where
       the 300-sample run of section 8 had 25 misses.
   * - ``make crossings`` on commit 7f68988
     - 33 of 34 crossings run. Each misses at least one row, 48 misses
       in all: gm_common_mode at 27, supply_current at 16, startup at 3
       and window_high at 2 (25.28 and 25.40 uS at fs, 85 C with slow
       passives). No crossing misses gm_trimmed or window_low. At ff,
       85 C, 1.89 V with slow passives the 1 us ramp stalled at the
       re-enable edge, and the run was stopped by hand after 23
       minutes. The three startup misses are at -40 C (tt and ss with
       fast passives, ff at 1.89 V), where a ramp from the dead cell
       ended with the bias resistor at -0.011 to -0.044 V. That state is
       not explained yet.

The findings of the change are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 20
     - high
     - The kit's combined library, which signoff's corner headers and
       the project's both load, leaves out the body coefficient of
       res_xhigh_po. A unit reads 14.53, 14.54 and 14.52 kohm at -40, 27
       and 85 C. The readings of 127.4, 114.8 and 106.1 kohm for a
       0.35 x 20 um unit come from the other ngspice library of the kit
       (libs.tech/ngspice), whose instance carries tc1 = -1.47e-3/K and
       which no bench loads. So no sign-off run sees the resistor's
       coefficient, and the untrimmed Gm does not fall at cold or rise
       at hot in simulation.
     - The sizing report gives the window a second time with the body
       card (tc1 = -2.47e-3/K, tc2 = 2.7e-6/K2 at 25 C) applied by
       hand (section 6). With it the window top is 28.02 uS at ss_cold
       and 28.44 uS at fs_cold, and the bottom at most 10.02 uS at
       sf_hot, so the hand window still holds at every corner, with
       little margin at the cold corners. The report fails where the
       unit moves by more than 1 % over temperature, which would count
       the coefficient twice. A second simulation at tt and -40 C with
       every unit lengthened by the hand factor agrees with the hand
       window within 1.8 %.
     - Sizing report, section 6. hand-4.1 to 4.9.
   * - 21
     - high
     - A short res_xhigh_po unit's voltage coefficient takes its
       resistance to zero near 38 V across a 2 um unit, so the DC
       equations also hold false solutions with tens of volts across
       one unit and milliamperes of reverse supply current. Direct
       Newton and gmin stepping found them: 3 or 4 of 16 codes in a
       schematic table at tt and -40 C, code 10 at fs_cold and code 7
       at ss_cold_rlow on the RC netlist, and code 12 of the hand check.
       Source stepping found one as well, code 14 at ff_hot.
       One false code at fs_cold read -0.00 uS, which window_low would
       have passed.
     - A table code whose Gm does not rise or reads over 1 mS, and a
       walk point off the walk's direction or outside 0 to 1 mS, are
       solved again by source stepping alone, and the trimmed point is
       solved the same way where its code was. The schematic seed takes
       direct Newton from its live guess, spread along the resistor
       chains, and source stepping where that ends outside the supply.
       With source stepping first, the copy without MS3 was seeded dead
       at ff_hot, its table errored, and signoff did not count the
       fault no_startup as caught. Every table must rise with the code
       and every seed must lie within the supply, or the run fails. Source stepping for
       every point, and a .nodeset spread onto every node of the RC
       netlist, were tried as well. Neither removed every false point,
       and they made a walk of ss_cold sample 7 take 22.5 s and 15.9 s,
       against 4.5 s for direct Newton from the shared nets alone, too
       slow for CI. Gmin and
       source stepping meet singular matrices inside the string chains
       and go on with a smaller step, so the runner now takes that
       warning as a note where a stepping completes after it, and as a
       fault otherwise.
     - trim-8.1 to 8.7, corners-5.1 to 5.5, spice-2.18 to 2.22, the
       sign-off run.
   * - 22
     - high
     - The start-up transient at fs_cold collapsed its time step at the
       re-enable edge (51 us) and ran for over ten minutes. At ss_cold
       the 1 ms ramp began from an operating point that had ended on a
       false point, kept it, and read -1457 %, which would fail startup.
     - The start-up transients use Gear integration and start from a
       dead cell (uic), as a supply switched on does. The fs_cold deck
       with Gear took 72 s with the bias at 100.00 % after the enable
       pulse, and the ss_cold deck with uic read 100.00 % on both ramps.
     - startup at seven corners, and the CI time of the sign-off run.
   * - 23
     - medium
     - Operating points solved by source stepping and by direct Newton
       differ by up to 0.4 % in Gm (ss_cold sample 7 of commit d16e61e),
       within the solver's default tolerances. Every Gm figure carries
       about that much numerical uncertainty.
     - Stated. The trimmed errors at the corners stay within 2.1 %, so
       the +-3 % row keeps more than this margin.
     - Not covered by a test.
   * - 24
     - medium
     - With the resistor's coefficient gone from the runs, the bias and
       replica currents no longer fall at hot. Supply less string is
       18.18 uA at ff_hot (17.52 before) and 17.61 uA at sf_hot (16.73
       before), and 18.25 uA at ss_hot (19.26 before).
     - Not fixed by this change. The regulated source nodes of finding
       15 are the next change of the column.
     - supply_current at seven corners (open).

10 Review of the regulated source nodes
=======================================

Each input device's source is now held by a flipped voltage follower.
M3 carries a fixed copy of the constant-gm current from MB1, its drain
x1 drives the gate of the shunt MSH1, and the shunt supplies the rest of
M1's current into s1. The bulk signal therefore no longer moves s1, and
the column passes nearly all of gmb1, where the plain follower passed
about half. The gates of M1, M2 and M1R follow the sensed input common
mode one VGS below it, so the gate-bulk and source-bulk voltages of the
input devices stay put over 0.60 to 0.70 V. The changes to the cell are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - MB1 and MB2 (pfet_01v8 8/4, copies of the constant-gm current)
       feed M3 and M4 (nfet_01v8_lvt 40/4, were 80/0.5 with the drain
       on vdd). The shunts MSH1 and MSH2 (pfet_01v8_lvt 40/0.5) take
       their gates from x1 and x2.
     - M3 carries a fixed current, so s1 = vc2m - VGS3 and the column
       sees gmb1 in full. At 4 um, M3's drain-induced shift of VGS over
       the common-mode range is a quarter of that at 0.5 um, which
       halved the Gm change at ss_cold.
   * - M1 and M2 are 320/0.5 with 32 fingers (were 160/1 with 16).
     - A lower VSG keeps s1, and the forward bulk bias, down at ss_cold,
       where x1 - s1 is the headroom of M3.
   * - Node g, one VGS of MF (nfet_01v8 2/1 in an isolated p-well, sink
       MNF 0.42/4) below the sensed common mode, replaces nr at the
       gates of M1, M2 and M1R.
     - Holds M1's gate-bulk voltage, and with it gmb1/ID, over the input
       range (second plan review, case 2).
   * - M3R is 40/4 at M3's current density. MPR (10/4 with 5 fingers)
       feeds M3R and the string, and MPS (2/4) stands in for the shunt
       with a fixed share of the replica current. M1R is 28.5/0.5 with 3
       fingers, 1/11.2 of M1.
     - The replica carries no signal, so it needs no loop to hold its
       source. With M3R at 0.52 uA the string current is a quarter of
       its current, so a mismatch of MNT moves M3R's VGS a quarter as
       much as in the first try, where M3R carried half as much.
   * - MNT 0.47/4 (was 1.1/4), and the law
       {13 1 1 1 1 1 1 1 1 1 1 1 1 1 20}.
     - The string now moves s1 one to one, so its current was cut to
       keep fine steps near 4.5 %. The coarse steps reach 28 uS at the
       top and under 14 uS at the bottom at every corner, and the top
       holds 28 uS at ss_cold with the body coefficient applied by
       hand.
   * - RX 0.35 x 32 um (was 40).
     - The replica current is larger, and RX sets the cascode bias. At
       32 um M1 keeps 0.12 V at ss_hot with the input at 0.60 V.
   * - MXO1 and MXO2 (pfet_01v8 0.42/0.15, gate on ibias_en) from vdd
       to x1 and x2.
     - Keep the shunts off while the cell is disabled (finding 32).
   * - MOS capacitors: MXC1 and MXC2 (nfet_01v8 6/4) on x1 and x2,
       MGC (pfet_01v8 16/4) on g and MVC (nfet_01v8 16/4) on vc2m.
     - Without the decoupling of g and vc2m, the schematic at tt rang
       near 10 MHz, with the loop gain back above 0 dB at 6 to 20 MHz.
       The capacitors on x1 set the loop's unity gain near 2 to 3 MHz.
   * - The layout in ten rows of about equal width, found by a search
       over row orders that ran the generator about 7000 times. The
       clearance around a deep n-well is kept along its row, and the
       channel next to such a row is widened to keep 4.6 um to the next.
     - The new devices first took the cell from 12230 to 28366 um2
       (bounding box). It is 15000 um2 now, against the stretch row's
       10000.

The change was run on the RC-extracted netlist. The runs are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Run
     - Result
   * - ``signoff run signoff/vct_sky130.toml`` on commit 46d76e1 (RX
       24 um, three cores)
     - supply_current met at all seven corners, from 7.02 uA (ss_cold)
       to 11.73 uA (ff_hot) without the string. gm_trimmed, window_low,
       window_high and startup met at every corner. gm_common_mode met
       at four corners, missed at ss_cold (-3.66 %), ss_cold_rlow
       (+3.40 %) and sf_hot (+3.13 %). gm_trimmed_mc: 18 of 280 samples
       miss, 8 at ss_cold_rlow (codes 0 and 1), 6 at ss_cold (code 14),
       2 at fs_cold and 2 at ff_hot, and one fs_cold sample stopped on
       an ngspice error that the runner now takes as a note (finding
       28).
   * - ``signoff sim signoff/vct_sky130.toml vct --corner tt --samples
       300`` on commit 2a56999
     - All 300 samples within -2.43 to +2.35 %, on codes 3 to 14.
   * - ``make crossings`` on commit 2a56999
     - All 34 crossings run, 18 miss a row, 29 misses in all:
       gm_common_mode at 18, gm_trimmed at 9 and window_high at 2. No
       crossing misses supply_current (16 before) or startup (3
       before). The largest gm_trimmed misses are at slow passives with
       ff or sf at -40 C (-13.09 to -19.61 %, and +21.01 % on the top
       coarse step at sf, 1.71 V), where Gm at code 14 stays under
       20 uS (finding 25).
   * - Sizing report (make report) on commit cfec6d8
     - Trimmed Gm from -1.45 % (ss_cold_rlow) to +1.25 % (sf_hot). Gm at
       0.60 and 0.70 V within +2.4 and -2.7 % of Gm at 0.65 V (worst at
       ss_cold_rlow). Supply less string 7.14 to 11.66 uA. Loop gain at
       1 kHz 36.4 to 38.2 dB (13.5 dB at ff_hot), the hand figure within
       0.1 dB, unity gain at 2.29 to 2.89 MHz, phase margin 75.0 to
       96.9 degrees. At ss_cold and code 15 every column device keeps at
       least 89 mV above VDSAT over outputs of 0.2 to 0.6 V. MC2 leaves
       saturation at 0.6 V at tt, ff_hot, sf_hot and ss_hot (finding 31).
       With the body coefficient applied by hand, the window top is
       28.11 uS at ss_cold, the thinnest margin.
   * - ``.ci/run`` on a fresh clone of commit 7e23a0d (two cores)
     - SIGNOFF OPEN with lock, drc, lvs, pex and faults passing
       (no_startup caught). gm_trimmed from -1.46 to +1.26 %,
       gm_common_mode missed only at ss_cold_rlow (-4.08 %). Supply
       current at most 11.66 uA (ff_hot), window and startup met at seven
       corners. gm_trimmed_mc: 19 of 280 samples miss, 10 at
       ss_cold_rlow on code 1 (up to +13.98 %), 6 at ss_cold on code 14
       (down to -13.28 %) and 3 at ff_hot on code 11.

One reviewer who had no part in the change was given the
specification, the change and its netlists (commit d4cbd0d, schematic
and RC-extracted), and worked the five cases of the issue at every
corner with ngspice: headroom at ss_cold at the top code
over the output range, the local loop's stability, start-up from a dead
supply, the cell's delay against the gyrator, and CMRR. Cases that held
were start-up (every current back to 100.0 % of its operating point
after ramps of 1 us and 1 ms and enable pulses of 10 us and 1 ms, at
every corner), headroom at ss_cold at code 15 (at least 62 mV on every
column device over outputs of 0.2 to 0.6 V and inputs of 0.60 to
0.70 V), the junction current (at most 0.031 % of the branch current,
extracted), and supply current. The reviewer did not run the mismatch
rows, and on the extracted netlist not the headroom, start-up and
gyrator cases. Findings 25 to 29 come from the designers' own runs and
30 to 37 from the review.

The findings of the change are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 25
     - high
     - The untrimmed Gm now spreads further over the ranges than over the
       sign-off corners. With slow passives at -40 C the table at ff and
       sf ends at 28.87 and 29.51 uS (code 15) with 16.6 and 16.1 uS at
       code 14, so the trim stops at -17.16 and -19.61 %. The regulated
       column passes gmb1 itself, which follows (n - 1)/n of M1, where
       the plain follower's share gm3/g1 partly cancelled it. The gate
       reference is not the cause: with M1's gate moved back to nr on
       the schematic the same crossings gave tables within 7 %.
     - Not fixed. The fine region and the law must be sized for the
       spread over the crossings (trim law, issue 4), or the replica must
       track gmb1 rather than the branch current.
     - tonic:crossing rows (open).
   * - 26
     - high
     - Mismatch spreads the untrimmed Gm by about 10 % (one sigma) at tt,
       codes 3 to 14 over 300 samples. An offset in the reference chain
       (M3R against M3, MPR and MNT into M3R, MPS, M1R against M1) moves
       s1 one to one, where the plain follower halved it. At ss_cold and
       ss_cold_rlow, which trim to codes 12 and 3, samples run off the
       fine region.
     - M3R now carries four times the string current. Stacks of the
       mirror devices were tried and dropped, because a stack of two
       4 um devices does not copy the 4 um reference over temperature,
       which widened the corner spread from 9 to 11 codes.
     - gm_trimmed_mc (open), 18 of 280.
   * - 27
     - medium
     - At the hot corners the cascode MC2 has no drain-source voltage to
       spare with the output at 0.6 V, and M1 none with the input common
       mode at 0.60 V. s2 at the lowest common mode less the highest
       output leaves 0.175 V at ss_hot for M2 and MC2 together.
     - RX (32 um) places the cascodes between the two. M1 keeps 0.12 V
       at ss_hot with the input at 0.60 V, and MC2 keeps 0.03 to
       0.08 V at the trimmed code with the output at 0.6 V on the
       schematic netlist.
     - Sizing report, section 3 (top code).
   * - 28
     - medium
     - A walk at fs_cold sample 25 stopped on "Error: 8.4144e+173, 2 out
       of range for ^" in a res_xhigh_po unit's body, an overshooting
       Newton step, although ngspice went on by gmin stepping and the
       walk ended on good figures.
     - The runner takes that error, like a singular matrix, as a note
       where a stepping completes after it, and as a fault otherwise.
     - spice-2.23 to 2.25.
   * - 29
     - medium
     - Without decoupling of the shared gates g and vc2m, s1 rang near
       10 MHz on the schematic at tt, and the loop gain rose back above
       0 dB from 6 to 20 MHz.
     - MOS capacitors on g and vc2m, and on x1 and x2 for the loop's
       dominant pole. Unity gain 2 to 2.6 MHz with a phase margin of
       at least 75 degrees on the RC-extracted netlist.
     - Sizing report, section 5, which fails under 60 degrees.
   * - 30
     - high
     - Review, case 4. The regulation loop sits in the Gm path, so Gm lags
       13.1 to 16.4 degrees at 1 MHz on the schematic and 17.8 to 22.9
       degrees on the RC-extracted netlist (50 to 64 ns), where the
       plain follower lagged 2.1 to 2.6 degrees. In the reviewer's
       unloaded gyrator of two cells with 5 pF, a 1 uA, 50 ns kick left
       a lasting oscillation of 0.12 to 1.25 V at 1.75 to 3.6 MHz at six
       corners, and the gyrator latched at fs_cold. The old cell's
       gyrator settled within 15 us at every corner.
     - Not fixed. More capacitance on x1 (MXC 24/4) raised the lag to 36
       degrees at 1 MHz, and a 16 kohm lead resistor with the 5 pF did
       not damp it. Each cell must lag under about 10 degrees at 2 MHz,
       so the loop must be several times faster, or the gyrator damped
       by design. The gyrator is not built, and its open row carries the
       rule that its bench kicks the unloaded port.
     - tonic:cell:gyrator_sky130 (open).
   * - 31
     - high
     - Review, case 5. CMRR at 1 kHz, worst over outputs of 0.2, 0.4 and
       0.6 V, is 36.3 dB at ff_hot and 39.3 dB at ss_hot, both at 0.6 V,
       and 29.6 and 29.8 dB with the inputs at 0.60 V. MC2 is out of
       saturation at 0.6 V at tt, ff_hot, sf_hot and ss_hot. The old
       cell reached 49.8 dB at ff_hot.
     - Not fixed. The review proposes raising s1 and s2 by about 0.1 V at
       the hot corners, or ending the output range at 0.5 V, and then
       centring vcas (finding 27).
     - cmrr (open, not printed yet).
   * - 32
     - high
     - Review. With ibias_en low, MB1 and MB2 stopped, x1 and x2 fell,
       and the shunts turned fully on, so the cell drew 15.2 uA
       (ss_cold) to 475 uA (ff_hot) at the end of a 10 us pulse and up
       to 523 uA after 1 ms.
     - Fixed. MXO1 and MXO2 (pfet_01v8 0.42/0.15, gate on ibias_en) hold
       x1 and x2 at vdd while the cell is disabled. With ibias_en low
       the schematic then draws 0.50 uA at ss_cold, 0.69 uA at tt and
       1.73 uA at ff_hot.
     - startup at seven corners, which pulses ibias_en. The disabled
       current is not a row.
   * - 33
     - medium
     - Review, case 2. The loops of the two columns couple through vc2m
       and g. Broken in antiphase, as a differential input drives them,
       the phase margin is 24.5 to 34.0 degrees on the schematic and
       39.6 to 46.0 degrees on the RC-extracted netlist (61.1 at
       ff_hot), and a 20 mV differential step overshoots by 10.7 to
       23.4 % (extracted). The sizing report breaks one column only and
       reads 74 to 96 degrees.
     - Not fixed. MXC 24/4 gives 71 to 86 degrees in antiphase at the
       four corners tried but makes finding 30 worse. The compensation
       must add margin without lowering the loop's bandwidth.
     - Not covered. The sizing report breaks one column only, and the
       open list takes only the items of the locked list.
   * - 34
     - medium
     - Review, case 1. At ff_hot the shunt needs only about 0.11 V of
       VSG, so MB1 and MB2 keep 113 mV against a VDSAT of 116 mV at the
       trimmed code, and the loop gain falls to 13.7 dB against 36 to
       38 dB elsewhere.
     - Stated. A shunt with more VSG at ff_hot costs M3 its headroom at
       ss_cold and ss_cold_rlow (finding 35).
     - Sizing report, sections 3 and 5.
   * - 35
     - low
     - Review, case 1. At ss_cold_rlow and code 15, M3 and M4 keep 41
       and 40 mV above VDSAT with the inputs at 0.70 V. ss_cold keeps at
       least 62 mV on every device over the output and input ranges.
     - Stated. At the trimmed code the margin is 122 mV.
     - Sizing report, section 3 (input at 0.65 V).
   * - 36
     - low
     - Review. With the inputs at 0.60 V the sink MNF of the gate
       reference is out of saturation at five corners, with g at 0.039
       to 0.048 V at the cold corners.
     - Not fixed. A wider MF lowers its VGS and lifts g by about 50 mV,
       which costs M3 headroom at ss_cold.
     - gm_common_mode (open).
   * - 37
     - low
     - Review. Started from the tt nodeset, the RC-extracted netlist
       found false operating points with Gm of 0 at ss_cold code 1,
       fs_cold code 3 and ss_cold_rlow code 3 at 0.70 V, with vc2r above
       the supply.
     - The project's benches seed each corner from its own schematic
       operating point and solve a code again by source stepping where
       the table does not rise (finding 21). The reviewer's decks took
       the tt nodeset at every corner.
     - trim-8.1 to 8.7, corners-5.1 to 5.5.

11 Review of the netlist that sign-off simulates
================================================

Sign-off now simulates the project's own Magic RC extraction of the
drawn cell, named as the cell's ``extracted`` netlist in
signoff/vct_sky130.toml. The circuit is unchanged. The changes to the
flow are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - layout/extract.tcl reads the layout's GDS into Magic and writes a
       capacitance pass and a resistance pass with ``extresist ignore``
       on vdd and vss. tonic::pex merges them into build/pex/vct.spice
       during ``make build``.
     - The supply meshes made most of the solver's fill-in (finding 39).
       Every signal net keeps Magic's wire network and every capacitor
       of the capacitance pass is kept.
   * - Pieces that no device touches are eliminated by star-mesh
       reduction wherever that adds no more links than it removes.
     - Exact at DC, and at any frequency for a piece left without
       capacitance. In a trial on commit 2944ec4, eliminating every such
       piece left 2332 equations but 76,417 fill-in non-zeros, and the
       16-code table at tt took 43 s against 6.9 s.
   * - Every piece is named again from the device terminals it carries,
       or else from its position, refined by its neighbours.
     - Magic numbers the pieces differently on every run (finding 50).
   * - Every net is labelled on its metal3 track, and the GDS is written
       before the .mag is saved.
     - Magic then names every net as the schematic does, which the
       benches' probes and seeds need, and the GDS's top cell is vct
       rather than the build folder's path (finding 53).
   * - benches/sizing.tcl runs as parallel tasks after ``signoff run`` in
       CI, and compares the two netlists in its section 8.
     - The report took 18 minutes ahead of the sign-off (finding 39).
   * - ``make crossings`` runs ``signoff sim`` once for each crossing on
       signoff/vct_sky130_crossings.toml. tonic::specs is removed.
     - signoff judges the crossings as it judges the corners
       (finding 54).
   * - A supply ramp that ends with an inner net more than 0.1 V outside
       the supply where the bias is read runs once more with steps ten
       times shorter.
     - The 1 ms ramp jumped to false solutions (finding 49).

The runs of the change are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Run
     - Result
   * - ``.ci/run`` on a fresh clone of commit 8a75078, CI=true, an empty
       HOME, ``taskset -c 0,1``, with the crossings and mismatch runs
       below on other cores for part of the time
     - Exit 0 in 983 s: views 12 s, tests 5 s (302 passed, 0 failed),
       ``signoff run`` 639 s (spec 532 s, faults 106 s, no_startup
       caught), sizing report 327 s. SIGNOFF OPEN with lock, drc, lvs,
       pex and faults passing. gm_trimmed_mc: 19 of 280 samples miss,
       10 at ss_cold_rlow on code 1, 6 at ss_cold on code 14 and 3 at
       ff_hot on code 11, as on the full netlist of commit 7e23a0d.
       gm_common_mode -4.08 % at ss_cold_rlow.
   * - ``make crossings JOBS=4`` on commit 8a75078
     - 34 crossings in 291 s, none failed, 20 miss a row
       (doc/crossings_sky130.rst). No ramp ran again.
   * - ``signoff sim signoff/vct_sky130.toml vct --corner tt --samples
       300 --seed 26`` on commit 8a75078
     - No miss, -2.32 to +2.26 %.
   * - ``signoff sim signoff/vct_sky130.toml vct --corner
       ss_cold,ss_cold_rlow --samples 60 --seed 26`` on commit 8a75078
     - 21 of 120 samples miss, 11 at ss_cold on code 14 (-3.31 to
       -7.55 %) and 10 at ss_cold_rlow, nine on code 1 (+3.16 to
       +12.03 %) and one on code 0 (-22.35 %, with code 1 at +28.7 %).
       Each is a tonic:mc row.
   * - Sizing report (make report) on commit 8a75078
     - The own netlist against signoff's full one at tt and ss_cold: Gm
       within 0.08 % at every code, supply current within 0.035 %,
       start-up 100 % on both, phase margin 0.23 % lower on the own
       netlist.

The vct bench's work per run is given in the following table, counted
on the .ci/run of commit 8a75078. Each figure the bench prints reads
every analysis listed, or the check that guards it (the point's Gm
against the table's, the law's rise, the ramps' supply check), so no
analysis was cut. The cost sat in the netlist, where an operating point
with its .ac at 1 Hz took 3.8 s on signoff's full netlist and 0.46 s on
the own one (table decks of the sizing report at tt).

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Item
     - Each sign-off corner
     - Each mismatch sample
   * - ngspice starts
     - 3 (seed on the schematic netlist, table, point)
     - 2 (seed on the schematic netlist, walk)
   * - Operating points
     - 1 seed, 16 table codes (more where a code is solved again), 1 op
       and 3 .ac at the point
     - 1 seed, 3.1 to 6.5 walk codes on average by corner (9 at most)
   * - Transient points
     - about 360 and 250 on the 1 us and 1 ms ramps (tt), twice as many
       on a ramp that runs again
     - none
   * - Time on one core
     - 22 to 34 s
     - 2.2 to 4.1 s on average by corner, 3.0 s over all 280

One cut was tried and dropped. Steps of 2 and 20 us on the ramps read
the same bias to seven digits at tt, ss_cold and fs_cold with about
45 % fewer transient points, but the 20 us step ended the 1 ms ramp at
ss_cold on signoff's full netlist with the bias resistor at -26 mV. A
walk that starts from a code predicted from the seed was weighed and
not tried. By estimate it would save about one walk code a sample, some
70 s of the 532 s spec, which the budget does not need now.

One reviewer who had no part in the change was given the specification
and the change, and worked cases on a copy of commit 2944ec4. Cases
that held were the devices and nets of the own
netlist against the full one (all 309 devices on the same nets), the
labels (drc, lvs and pex pass), the no_startup fault (start-up
0.001 %, caught), the figures at ff_hot and ss_cold_rlow against the
full netlist (Gm within 0.114 %, supply current within 0.028 %, phase
margin within 0.22 %, start-up 100 % on both), Gm's phase at 1 and
2 MHz within 0.04 degrees at tt, ff_hot and ss_cold_rlow, the input
capacitance within 0.05 %, CMRR at ff_hot (36.25 against 36.27 dB),
and the IR drop on the supplies (at most 1.93 nA of output current with
no input, about 97 uV at the input). The IR drop is systematic, so by
reasoning it is the same in every sample and drops out of the offset
row, which takes 3 sigma about the mean. The
reviewer did not run mismatch samples, sf_hot, fs_cold or ss_hot, or a
whole ``signoff run``.

The findings are listed in the following table. Findings 39, 42, 46 and
47 are those of the outside review of the regulated cell, in the
project's words. Findings 48, 49 and 53 come from the designers' own
runs, 50 to 52 from the review, and 54 and 55 from the work on the
crossings run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 39
     - high
     - .ci/run took about 80 minutes on two cores on commit d2b00c8,
       against 60, with one block of six. The sizing report took 18
       minutes ahead of ``signoff run``, whose spec took 2942 s. The
       full RC netlist had 3202 equations and 101,125 fill-in
       non-zeros, 10,750 of its 14,373 wire resistors on vss, and a
       mismatch sample took 19 s.
     - Fixed. The own extraction lumps vdd and vss, so a sample takes
       3.0 s on average, and the sizing report runs after the sign-off
       as parallel tasks. ``signoff run`` took 639 s and the whole run
       983 s on two cores.
     - The stage times that .ci/run prints at every landing, section 8
       of the sizing report, pex-1.1 to pex-4.6.
   * - 42
     - low
     - ``option klu`` made one mismatch sample's walk twelve times slower
       than SPARSE (204 s against 16 s).
     - No action. The benches set no solver, so ngspice uses SPARSE
       (its logs say "Using SPARSE 1.3 as Direct Linear Solver").
     - None needed.
   * - 46
     - medium
     - The plan had ``make`` run the whole session, the 615-run grid and
       the trim among them, which would have put the characterisation
       into CI.
     - Fixed. ``make`` builds and signs off only. The crossings
       (``make crossings``) and the mismatch runs beyond the sign-off
       are runs of their own, and tonic::bench, which will run the
       grid, is not built yet.
     - The Makefile's default target, and the CI time of each landing.
   * - 47
     - rejected
     - The outside reviewer took 3.5 to 3.9 s to load the SKY130
       library at each ngspice start as most of a kit's sign-off time.
     - No action. The header that signoff writes loads only the
       sections named by the corner, and a sample's seed run on the
       schematic netlist takes about 0.3 s. Loading the own extracted
       netlist takes about 1.0 s (0.49 s loading, 0.40 s expansion and
       0.14 s parsing at tt).
     - None needed.
   * - 48
     - medium
     - Extracted by Magic from the .mag instead of the GDS, the same
       layout gave the columns 0.4 % less Gm than signoff's netlist
       (19.86 against 19.94 uS at tt, code 9) and 0.46 % less supply
       current, from more wire resistance on the signal nets.
     - Fixed. layout/extract.tcl reads the GDS that sign-off judges,
       which gave 19.936 against 19.939 uS.
     - Section 8 of the sizing report.
   * - 49
     - high
     - The 1 ms supply ramp jumped to false solutions. On .ci/run of
       commit 2944ec4 the own netlist ended it at fs_cold with vc2r at
       3.1 V, sbot at -1.57 V and 1.86 mA from the supply, so startup
       read 360 % and the no_startup fault could catch nothing, and
       signoff's full netlist ended it at ss_cold with the bias
       resistor below zero (-265 %). A 20 us step did the same at
       ss_cold on the full netlist (-26 mV). Shorter steps of 2, 1 and
       0.5 us on the same deck ended at 100 %.
     - Fixed. A ramp with any inner net more than 0.1 V outside the
       supply where its bias is read runs once more with steps ten
       times shorter, and the bench says so on standard error. On the
       netlists of that build the fs_cold bench then read 100 % after
       one retry, and so did the ss_cold run of the sizing report on
       signoff's full netlist (11 minutes on one core, most of it the
       retry). A false state that stays inside the supply would still
       pass this check.
     - deck-2.1 to deck-2.8, and both runs on the netlists of that
       build.
   * - 50
     - low
     - Review. Magic numbers the pieces of a net differently on every
       run, and the reduction and the placing of capacitance followed
       the names, so every build of one layout gave a different netlist
       and moved up to 11.5 fF between pieces of x1 and x2. No printed
       figure moved.
     - Fixed. tonic::pex::canonical names the pieces from the device
       terminals they carry or their position, refined by their
       neighbours. Three extractions and a fresh clone gave the same
       netlist to the byte.
     - pex-4.1 to pex-4.3.
   * - 51
     - low
     - Review. The check compared the devices by count and the
       capacitance by net. A gate moved to another piece of its net,
       and capacitance moved between pieces, passed it, and signoff's
       pex and lvs as well.
     - Fixed. Every device line must equal Magic's after the supply
       pieces are joined, and the capacitance of every pair of nets
       must lie within 1 % of Magic's. Capacitance moved between the
       pieces of one net still passes, because no pass of Magic says
       where it belongs.
     - pex-3.14, pex-3.15.
   * - 52
     - low
     - Review. README and the sizing report said that every piece with
       no device is eliminated, where 891 stay because of the rule
       against fill-in, and gave the capacitance check as a test of
       the extraction, where the merge keeps the totals by
       construction.
     - Fixed in both texts.
     - None needed.
   * - 53
     - low
     - The GDS's top cell was named by the absolute path of the build
       folder, because the .mag was saved before the GDS was written.
     - Fixed. The GDS is written first.
     - layout/extract.tcl loads the cell vct from the GDS and fails
       without it.
   * - 54
     - medium
     - One ``signoff sim`` over all 34 crossings names only the crossing
       with the worst value of a missed row, and a crossing whose bench
       fails blanks the values of every crossing.
     - Fixed. Each crossing is a run of its own, and its table.md gives
       each row's status there.
     - crossings.test.
   * - 55
     - low
     - A test input of the first crossings writer ended in .log, which
       .gitignore hides, so the suite would have failed on a fresh
       clone.
     - Fixed. The printed lines of the cases end in .printed.
     - ``make test`` on a fresh clone in .ci/run.

12 Review of the signal path
============================

The regulated cell met the supply row but left faults in the signal
path. Gm lagged 18 to 23 degrees at 1 MHz, each bulk input took
0.45 pF, CMRR was 36 dB at ff_hot with MC2 out of saturation, and Gm
moved with the input common mode by more than 3 % at ss_cold_rlow. The
column keeps its structure. The changes are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - M1 and M2 are pfet_01v8 90/0.35 with 10 fingers (were 320/0.5
       with 32), and M1R 7.6/0.35 with one finger (was 28.5/0.5).
     - The bulk carries the channel's depletion capacitance and the
       source and drain junctions, which both scale with the device.
       M1R keeps the fingers' length and centres the trim on the RC
       netlist, whose Gm at one code came out about 20 % under the
       schematic's at these sizes.
   * - M3, M4 and M3R are nfet_01v8_lvt 20/2 with two fingers (were
       40/4 with four).
     - M3's gate capacitance, about 0.9 pF at 40/4, sat on s1 and set
       the loop's second pole. At 10/1 the antiphase margin on the
       schematic rose from 52 to 57 degrees to 82 to 91, and 20/2
       keeps 70 to 80 with four times the area for matching (finding
       58). M3 at 40/8 took the antiphase margin down to 6 degrees.
   * - MXC1 and MXC2 3/3 (were 6/4), MVC 4/4 (was 16/4), MSH1 and MSH2
       30/0.5 with six fingers (were 40/0.5 with eight).
     - The smaller capacitance on x1 lets the loop cross over near
       9 MHz instead of 3 MHz, which halves Gm's lag. A smaller vc2m
       capacitor lets vc2m follow s1 in the common mode, which keeps the
       in-phase margin above 80 degrees. The shunt trades MB1's headroom
       at ff_hot against M3's at ss_cold.
   * - MC5 and MC6 (nfet_01v8_lvt 10/0.5 with two fingers, gates on n1)
       cascode the mirror, and M5 and M6 are 40/2 (were 20/1).
     - Without the cascodes the mirror's ratio follows the output, and
       CMRR at 0.35 V out was 35 dB at the cold corners on the
       schematic, 50 to 55 dB with them. The longer mirror devices
       lower the offset (finding 58) and cost about 3 degrees of Gm's
       lag at 2 MHz.

The output range is what the gyrator and the ramp impose. The gyrator's
nodes are the outputs of one cell and the inputs of the other, so it
holds them at 0.60 V, the lowest common mode that the inputs accept,
and its signal moves each node by at most 20 mV. The ramp runs from a
reset level of 0.35 V to 0.60 V. The range is 0.35 to 0.62 V, written in
the README's port table, and the vct bench holds the output at 0.35,
0.485 and 0.62 V for CMRR and at 0.485 V for every other figure.

The change was run on the project's RC-extracted netlist. The runs are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Run
     - Result
   * - ``signoff run signoff/vct_sky130.toml`` on commit b9a5a7d (four
       cores)
     - SIGNOFF OPEN with lock, drc, lvs, pex and faults passing
       (no_startup caught). gm_trimmed from -1.60 to +1.61 %, window at
       most 9.67 uS and at least 32.92 uS, supply current at most
       11.43 uA (ff_hot), start-up 100 % at seven corners. cmrr_db
       41.8 (tt), 56.4 (ss_cold), 24.7 (ff_hot), 36.7 (sf_hot), 50.2
       (fs_cold), 23.9 (ss_hot) and 57.1 dB (ss_cold_rlow). cin_pf plus
       cout_pf from 0.163 (fs_cold) to 0.190 pF (sf_hot).
       gm_common_mode missed at tt (+3.26 %), ss_cold (+4.02 %) and
       ss_cold_rlow (-5.19 %). gm_trimmed_mc: 21 of 280 samples miss,
       14 at ss_cold_rlow and 3 at fs_cold on code 1, 3 at ss_cold on
       code 14 and one at ff_hot.
   * - Sizing report (make report) on commit b9a5a7d
     - Antiphase margin 76.3 to 85.8 degrees and in-phase margin 82.1 to
       100.0 degrees at seven corners, unity gain 5.9 to 7.9 MHz in
       antiphase. Gm lags 9.7 to 12.3 degrees at 1 MHz and 19.3 to 24.4
       degrees at 2 MHz (18 to 23 and 33 to 46 before). The 1 MHz sine
       at tt reads 10.36 degrees against 10.35 from .ac. A 20 mV
       differential step settles without overshoot at ss_cold and
       ff_hot, rising in 52 and 43 ns. MC2 is out of saturation at
       0.62 V out at tt, ff_hot, sf_hot and ss_hot, MB1 and MB2 keep 11
       to 14 mV above VDSAT at ff_hot, and M2, M5 and M6 keep 48 to
       50 mV at ss_hot.
   * - 24 mismatch samples at tt on the schematic netlist (seeds 1 to
       24, code 7, output 0.485 V), input offset from the output
       current at zero input over Gm
     - 3 sigma 21.6 mV with the 40/2 mirror, 34.3 mV with the 20/1
       mirror, and 21.1 mV on commit 61dd446 with the same seeds.
   * - ``make crossings JOBS=4`` on commit b9a5a7d
     - All 34 crossings run and every one misses a row: gm_common_mode
       at 26, cmrr at 17, gm_trimmed at 9 and window_high at 2 (19.3 and
       19.5 uS at sf, -40 C, 1.71 V). cmrr reads 20.3 to 37.8 dB at the
       85 C crossings and 2.2 to 4.8 dB at fs, 85 C, always at 0.62 V
       out with the inputs at 0.60 V. At tt, -40 C, 1.89 V with slow
       passives Gm read 0 at 0.70 V input (finding 65). Each miss is a
       tonic:crossing row (doc/crossings_sky130.rst).
   * - ``signoff sim signoff/vct_sky130.toml vct --corner tt --samples
       300 --seed 27`` and ``--corner ss_cold,ss_cold_rlow --samples 60
       --seed 27`` on commit b9a5a7d
     - At tt one of 300 samples misses, +4.96 % on code 1 (the rest
       -2.14 to +2.38 %). 29 of 120 miss at the cold corners, 11 at
       ss_cold on code 14 (-3.12 to -10.98 %) and 18 at ss_cold_rlow on
       code 1 (+3.16 to +25.12 %), against 21 of 120 with seed 26 on the
       old cell. Each is a tonic:mc row.

CMRR and the column's saturation stay open at the hot corners at the
top of the output range. With the inputs at 0.60 V, s2 sits at 0.77 to
0.84 V at the hot corners, and M2 and MC2 need about 0.2 V between them
to keep 50 mV above VDSAT each with the output at 0.62 V. The height of
s2 is the forward bias of M1 and M2, which falls by about 1 mV/K (s1 at
0.93 V at -40 C and 0.79 V at 85 C at tt, inputs at 0.60 V). That fall
raises gmb1/ID at the cold corners against the lower bias current there.
Three attempts were run on the schematic before the change above was
chosen. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Attempt
     - Result
   * - A servo that held the replica's source at the sensed common mode
       plus 0.30 V: an NMOS follower on the common mode and a second
       NMOS whose gate sat on the replica's source and whose drain drove
       g, with input devices of the low-threshold type.
     - The forward bias stayed at 0.29 to 0.36 V at every corner and
       the headroom at 0.62 V came within 22 to 40 mV of the limit at
       ff_hot and sf_hot. But the untrimmed Gm at tt rose from 14.7 to
       20.6 uS between -40 and 85 C, so the corner spread grew to about
       1.9 and ss_cold stayed 15 % low on code 14, which would lose
       gm_trimmed. CMRR at 0.62 V out was still 22 to 40 dB. Dropped.
   * - The cascode bias taken from the replica's source, one
       diode-connected cascode copy and a resistor drop below it, so
       that the input devices' drains follow their sources over the
       common mode.
     - The drop came out at 0.09 V at ss_cold and 0.18 V at ff_hot,
       so M1 kept 45 mV above VDSAT at ss_cold while MC2 kept 22 to
       40 mV at ff_hot, and CMRR did not move. Dropped.
   * - Longer cascodes MC1 and MC2 (1, 2 and 4 um) and a longer M3
       (8 um), to cut the drain-induced shifts that give the two columns
       unequal common-mode currents.
     - CMRR at ff_hot fell to 30.6 and 19.2 dB at 2 and 4 um, and M3 at
       8 um took the antiphase margin down to 6 degrees. Dropped. The
       mirror cascodes, which are kept, raised CMRR at the cold corners
       from 35 to 51 dB but left the hot corners where they were.

The two wants meet in the replica, which sets both the forward bias and
the column current. A replica that servos Gm to the bias resistor
(finding 25) would leave the forward bias free to stay up at the hot
corners, so the repair belongs with the spread (issue 17). Until then
vct_sky130:spec:cmrr stays on the open list with its best figures, and
the sizing report lists the devices out of saturation under that row.

One reviewer who had no part in the change was given the specification
and the change (commit 5ce1867, with M3 at 10/1 and the mirror at 20/1)
and worked cases on the RC netlist at seven corners for about 40
minutes. Cases that held were both loops broken together (antiphase
margin 85.6 to 93.9 degrees, in-phase 86.7 to 100.2, no false
operating point), a 20 mV differential step at ss_cold and ff_hot (no
overshoot, settled to 1 % in 103 and 89 ns), start-up from a dead
supply and an ibias_en pulse at ss_cold, fs_cold and ff_hot (100.0 %),
the mirror cascodes' headroom at 0.35 V out (at least 133 mV), CMRR at
0.35 and 0.485 V out (at least 41.9 dB), the trim, window and supply
current, and Gm's lag (7.9 to 9.9 degrees at 1 MHz). The reviewer did
not run the junction current, mismatch beyond 24 samples at tt, the
loops at the common-mode ends, or a second method for the capacitance.
Findings 40, 43 and 45 are those of the outside review of the
regulated cell, in the project's words. Findings 56 to 61 come from
the review and 62 to 65 from the designers' own runs. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 40
     - high
     - Gm lagged 18 to 23 degrees at 1 MHz. In a gyrator of two cells
       with 5 pF, a lag phi at the port's resonance w0 gives the port a
       negative conductance of about (g1 g2 / (w0 C)) sin 2 phi, which
       an undamped gyrator with an open port cannot hold.
     - Reduced. The loop now crosses over at 5.9 to 7.9 MHz and Gm lags
       9.7 to 12.3 degrees at 1 MHz and 19.3 to 24.4 at 2 MHz. With
       20 uS, 5 pF and w0 = 2 pi x 2 MHz that leaves 3.9 to 4.8 uS of
       negative conductance (6.4 uS x sin 2 phi), against 5.8 to
       6.4 uS before, which the gyrator's own damping must still exceed.
     - Sizing report, section 5. The gyrator's kick at every corner
       (tonic:cell:gyrator_sky130, open).
   * - 43
     - high
     - Each bulk input took 0.45 pF at 10 kHz, which on the gyrator's
       inner node beside the 5 pF MIM alone makes L read about 9 % high.
     - Fixed at the nominal output. The vct bench prints cin_pf and
       cout_pf, and their sum is 0.163 to 0.190 pF at seven corners
       with the output at 0.485 V. At 0.62 V out the output
       capacitance rises where MC2 leaves saturation (finding 57).
     - cin_pf and cout_pf at seven corners in ``signoff run``.
   * - 45
     - medium
     - The negative conductance must be taken with the lag at the
       gyrator's resonance near 2 MHz, not at 1 MHz, and the damping
       resistor loses 13 % of its conductance at the high resistor
       corner, where ss_cold sits.
     - Stated. The report prints Gm's lag at 2 MHz at every corner
       (19.3 to 24.4 degrees), from which the gyrator's damping is to be
       sized at the high resistor corner.
     - Sizing report, section 5. The gyrator bench (not built).
   * - 56
     - high
     - Review. At 0.62 V out and 0.60 V in, MC2 is in triode at ff_hot
       (VDS 41 mV against VDSAT 107 mV) and sf_hot, and CMRR is 23.6
       (ff_hot), 23.3 (ss_hot), 36.3 (sf_hot) and 41.6 dB (tt). The old
       cell gave the same 23.6 dB. By hand s2 at ff_hot is 0.768 V, so
       even an ideal cascode bias leaves the output at most 0.60 V.
     - Not fixed after three attempts (above). cmrr stays open with its
       best figures, and the sizing report lists the devices out of
       saturation under that row.
     - vct_sky130:spec:cmrr (open), sizing report section 1.
   * - 57
     - high
     - Review. Judged away from the nominal output, the capacitance
       budget fails: at 0.62 V out cout rises to 67 fF at ff_hot and
       86 fF at sf_hot, where MC2 leaves saturation and d2's capacitance
       reaches the output, and at 0.60 V in cin rises to 177 fF at
       ss_cold. At the nominal output sf_hot came to 200.4 fF with the
       input pair at 100 um.
     - The input pair was cut to 90 um, which gives 0.190 pF at sf_hot
       at the nominal output. The rise at the top of the range goes with
       finding 56.
     - cin_pf and cout_pf (nominal output only).
   * - 58
     - high
     - Review. Input offset over 24 samples at tt on the schematic was
       34.0 mV (3 sigma) against 20.1 mV on the old cell, over the
       25 mV limit. M1 fell from 160 to 35 um2 and M3 from 160 to 10 um2.
     - Open. On the schematic, M3, M4 and M3R at 20/2 alone did not
       move the offset (34.3 mV), and M5 and M6 at 40/2 brought it to
       21.6 mV. By hand the mirror contributes most, because its gm is
       about five times Gm.
     - On the extracted netlist the offset misses the limit over 40
       samples (vct_sky130:spec:offset).
   * - 59
     - high
     - Review. Gm at the trimmed code moves with the input common mode
       by +5.2 and -4.4 % at ss_cold and +3.3 and -6.3 % at
       ss_cold_rlow, against +2.8 and -1.9 % at ss_cold on the old cell.
     - Not fixed. The smaller input devices raise the forward bias at
       the cold corners (0.34 V at ss_cold with the inputs at 0.60 V),
       where the body effect is steeper. gm_common_mode misses at tt,
       ss_cold and ss_cold_rlow, with the trim error added.
     - vct_sky130:spec:gm_common_mode (open).
   * - 60
     - low
     - Review. The gate reference's sink MNF is in triode with the
       inputs at 0.60 V at five corners (-44 mV at ss_cold_rlow), as
       on the old cell (finding 36).
     - Not fixed. Raising g raises the forward bias at the cold
       corners, the trade of finding 59.
     - vct_sky130:spec:gm_common_mode (open).
   * - 61
     - low
     - Review. Linearity over +-100 mV is 1.13 % of the peak current at
       ss_cold (0.57 % of the peak-to-peak current), against 1.19 % on
       the old cell.
     - Stated. The linearity row, and which full scale it divides by,
       belong to issue 3.
     - vct_sky130:spec:linearity (open, not printed).
   * - 62
     - high
     - M3's gate capacitance on s1 set the regulation loop's second
       pole. With M3 at 40/4 the antiphase margin on the schematic was
       52 to 57 degrees and at 40/8 it fell to 6 degrees at tt.
     - Fixed. M3 at 20/2, MXC at 3/3 and MVC at 4/4 give 76.3 to 85.8
       degrees in antiphase and 82.1 to 100.0 in phase on the RC
       netlist.
     - Sizing report, section 5, which fails under 60 degrees.
   * - 63
     - medium
     - At these sizes the RC netlist's Gm at one code came out about
       20 % under the schematic's, four codes of the law, where the old
       cell's differed by one or two. Centred on the schematic, ss_cold
       trimmed 8.5 % low on code 14 on the RC netlist.
     - Fixed. M1R is sized on the RC netlist, and every corner trims
       within 1.61 %.
     - gm_trimmed at seven corners.
   * - 64
     - medium
     - A mismatch sample's walk now takes about 10 s on one core, where
       it took 3 s. More of its operating points need gmin stepping from
       the schematic's seed, and the codes spread from 1 to 14, so a walk
       from code 8 takes up to eight points.
     - Stated. The sign-off's spec stage took 593 s on four cores.
     - The stage times that .ci/run prints.
   * - 65
     - medium
     - At the crossing tt, -40 C, 1.89 V with slow passives, the bench's
       operating point with the inputs at 0.70 V, solved from the point
       at 0.65 V, ended on a state with Gm of 0, and CMRR at 0.485 V out
       and 0.70 V in read -15.1 dB on the same state. Every sign-off
       corner solved both ends live.
     - Fixed. On commit ee88f5e, whose nodeset leaves the trim logic
       free (finding 71), the same cell solved that point live (CMRR
       55.34 dB), so the old nodeset had led the solver to the state.
       The crossing still misses gm_common_mode (+4.25 %).
     - tonic:crossing:tt_m40c_1v89_rhigh (open, gm_common_mode).

13 Budget of the untrimmed spread
=================================

The trim holds the untrimmed Gm only where the spread over the ranges,
the resistor's coefficient and mismatch together fit the 13 fine steps.
They do not on the present cell (commit 49c3461). The sizing report's
section 9 now budgets the spread by cause on the netlist that sign-off
simulates, each cause read as a ratio of Gm at code 8 and counted in
fine steps of 4.06 %. The budget is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12

   * - Cause
     - Ratio
     - Fine steps
   * - Resistor corner (tt, 27 C)
     - 1.382
     - 8.1
   * - Resistor coefficient of -1.47e-3/K by hand, -40 to 85 C
     - 1.201
     - 4.6
   * - Process and temperature at typical passives
     - 1.755
     - 14.1
   * - Supply, 1.71 to 1.89 V
     - 1.053
     - 1.3
   * - Mismatch, +-3 sigma (8.94 % one sigma over 20 samples at tt)
     - 
     - 12.9
   * - Sum against the fine region
     - 
     - 41.1 against 15.9

Process is the largest cause (sf at -40 C gives 13.84 uS and fs at
27 C 24.29 uS), and within it the string's sink MNT, a narrow 0.47/4
device copying the 2/4 reference MN1 into the 19 units between the
reference and code 8. On the schematic netlist with typical passives,
MNT at 1.88/16 cut the spread over the five processes from 1.68 to 1.07
at -40 C, from 1.44 to 1.08 at 27 C and from 1.34 to 1.26 at 85 C
(second attempt below). MNT and M1R are also the largest mismatch
terms (7.8 and 5.9 % of Gm, one sigma), because MNT is the smallest
device in the chain and M1R (7.6/0.35) carries the replica current at
the density of code 15.

Three attempts at the replica and the string were run on the schematic
netlist of commit 49c3461 with a script outside the repository. They
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Attempt
     - Result
   * - A replica that servos gmb to the bias resistor: two input-type
       devices (9 and 18 um at 0.35 um) at one source with bulks
       pulled apart by the replica current in xhigh units about the
       sensed common mode, the source moved until both carry one
       current. The resistor currents were ideal copies in this trial.
     - Over five processes, three temperatures and three resistor
       corners, gmb of a 90 um input device at the servoed source
       spread by 1.55 against 1.74 for the present replica, and by
       1.15 against 1.23 at typical passives. The servo divides the
       pair's mismatch by ln 2, and a 9/0.35 pfet's current spreads by
       7.3 % (one sigma, 55 runs of the kit's mismatch model), so the
       pair alone would add about 13 %. Dropped.
   * - MNT at 1.88/19 (and 0.8/6.8, 1.2/10.2) in place of 0.47/4.
     - Over 90 runs (five processes, three temperatures, both supply
       ends, three resistor corners) Gm at code 8 spread by 1.89
       against 2.43, but over the seven sign-off corners by 1.82
       against 1.36. The narrow sink's process dependence had offset
       the resistor and temperature trend at the locked corners, which
       pair cold with slow passives, and not at the crossings. Alone
       it would move the sign-off corners off the fine region. On the
       extracted netlist, with MNT's line changed, the seven corners
       went from 1.38 to 1.96 at code 8 the same way. Dropped.
   * - The replica's reference at the middle of the string (tap 7,
       code 8), with a source MPT (pfet 3.2/8) at the string's top,
       MNT at 1.88/19, a string of 6, 13 x 1 and 6 units, and M1R at
       30/0.35, which brings the replica's density to code 8's.
     - The seven corners spread by 1.72 at code 8 (13.1 uS at ss_cold,
       22.5 uS at ff_hot). At that density the replica's own Gm rises
       by 1.2 from -40 to 85 C at ss with slow passives, and the
       resistor corner alone gives 1.41. Not better than the present
       cell. Dropped.

The resistor corner and the hand coefficient take 12.7 of the 15.9 fine
steps by themselves, so no replica can close the budget while the bias
resistor is res_xhigh_po. In the kit's library a 0.42 x 20 um n+
diffusion unit (res_generic_nd) reads 4.98, 5.49 and 5.96 kohm at -40,
27 and 85 C and moves by +-10 % over the resistor corners, against
+-15 % for res_xhigh_po, whose 0.35 x 20 um unit reads 147.3 kohm at
every temperature in the runs. Bias resistors of that type were tried
with the same script on the schematic netlist, each case in two views:
as simulated, and with every res_xhigh_po unit lengthened by the hand
coefficient at -40 and 85 C. Each case ran the seven sign-off corners
and 90 crossings (five processes, three temperatures, both supply ends
and three resistor corners). The results for Gm at code 8, over both
views, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Case
     - Ratio over the seven corners
     - Ratio over the crossings
     - Largest fine step (%)
   * - Present cell
     - 1.495
     - 2.78
     - 5.9
   * - Bias resistor of six 97 um n+ diffusion units, MNT 1.88/19
     - 2.00
     - 2.10
     - 7.0
   * - Reference in the middle of the string (the third attempt above)
       with the same diffusion bias resistor
     - 1.31
     - 1.93
     - 7.0
   * - The same with 64 % and with 35 % of the bias resistor in
       diffusion, the rest res_xhigh_po
     - 1.39 and 1.66
     - 1.82 and 1.90
     - 6.0 and 5.5
   * - The same with all diffusion, and the string current from a copy
       of MN2 over 11 res_xhigh_po units
     - 1.32
     - 1.98
     - 7.7
   * - The same with all diffusion, and the string current from a
       second constant-gm loop on 11 res_xhigh_po units
     - 1.35
     - 1.93
     - 5.4 (3.4 at tt)

With the reference in the middle of the string and a diffusion bias
resistor the seven corners spread by about 1.31, about 7 fine steps,
which with three sigma of a mismatch near 5 % would fit 13 steps of
5 %. Two faults remain. The steps follow the ratio of the string to the
bias resistor, so they grow to 6 to 7.7 % at -40 C with fast passives,
past the 5 % allowed. A second loop on res_xhigh_po for the string's
current cuts that, but the steps still vary by 1.6 over the crossings,
about as much as on the present cell (1.4). On the schematic netlist the seven
corners of the case with 64 % diffusion trimmed to codes 7 to 14, where
the present cell trims to codes 1 to 8, and at ss_hot that case lost
CMRR (8.9 dB) and moved by -9.4 % with the common mode. The change
must therefore be judged on the extracted netlist, where the present
cell's corners span codes 1 to 14, and the column's bias checked again. The crossings still spread by about 1.9,
because the process moves the forward bias (fast PMOS low, slow PMOS
high by 1.25 to 1.33 at each temperature). No law of 13 steps of at most
5 % holds the present cell's spread, so the law stays as it is. The
next change is the reference in the middle of the string, a diffusion
bias resistor, a second constant-gm loop on res_xhigh_po for the
string, and a larger M1R and MNT, with the law set from the steps'
spread over the crossings.

The trials above ran on the schematic netlist, and finding 66 below
shows that it does not bin its multi-finger devices as the extracted
netlist does, so their ratios are indications only, and the next change
must be judged on the extracted netlist.

Findings 38, 41 and 44 are those of the outside review of the
regulated cell, in the project's words, and finding 66 comes from the
designers' own runs. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 38
     - high
     - Mismatch with a seed beyond the sign-off's moved samples off the
       fine region, 16 of 60 at ss_cold_rlow on code 1 and 9 of 60 at
       ss_cold on code 14, because the untrimmed Gm spreads by about
       11 % (one sigma) while the corners already span codes 1 to 14.
     - Not fixed. The spread is budgeted by cause (above). The same
       runs on commit 49c3461 with seed 2025 miss 17 of 120, 12 at
       ss_cold_rlow on code 1 (+3.99 to +21.59 %) and 5 at ss_cold on
       code 14 (-6.12 to -16.71 %). Each is a tonic:mc row.
     - vct_sky130:spec:gm_trimmed_mc (open), the sizing report's
       section 9.
   * - 41
     - medium
     - The library that sign-off loads gives a res_xhigh_po unit one
       resistance at every temperature (147.3 kohm for 0.35 x 20 um at
       -40, 27 and 85 C), so no sign-off run sees its coefficient.
     - Stated. Both coefficients are applied by hand in the budget
       (1.201 and 1.360 over -40 to 85 C) and in the window of section
       7, whose hand scaling a run with lengthened units checks.
     - Sizing report, sections 7 and 9.
   * - 44
     - high
     - The bias resistor alone spreads Gm by 1.35 over the resistor
       corners, and by 1.63 with the hand coefficient, which leaves
       little of the fine region for process and mismatch.
     - Not fixed. The runs give 1.382 at tt against the unit's 1.353,
       and 1.66 with the hand coefficient. A bias resistor of lower
       spread is the next change (above).
     - Sizing report, section 9.
   * - 66
     - high
     - The schematic netlist and the extracted one run a multi-finger
       device on different model parameters. At a fixed bias, eight
       nfet_01v8 2/4 devices carry 0.81 (ss_cold), 0.87 (tt) and 0.92
       (ff_hot) times the current of one 16/4 device with nf = 8, and
       four pfet_01v8 2/4 devices 1.76, 1.46 and 1.31 times that of one
       8/4 device with nf = 4. The kit's subcircuit passes the whole W to
       the model and to its threshold term, while Magic extracts each
       finger as a device of its own. This accounts for at least part
       of the difference of finding 63: at ss_cold and code 8 the
       constant-gm cell's resistor voltage reads 73.2 mV on the
       schematic and 66.1 mV on the extracted netlist.
     - Stated. Sign-off and the sizing report run the extracted
       netlist. The schematic still seeds each extracted run's
       operating point, and the trials of this section ran on it.
     - Runs of single devices at ss_cold, tt and ff_hot (script outside
       the repository). Not covered by a test.

14 Review of the spread plan and the CI time
============================================

The plan's sections 2.2 and 2.3 were changed after the spread budget of
commit 614c067. The bias resistor becomes n+ diffusion, the string
takes its current from a second constant-gm loop on res_xhigh_po, the
forward bias of the input devices is held by a loop at a designed drop
rather than set by two thresholds, and the replica is sized for
matching. One fresh reviewer, given the statement of work and the
changed plan only, worked cases through the change by hand. Its
findings 67 to 70 are given below in the project's words. The circuit
change is not built yet, so findings 67 to 69 stand as the plan's
fixes, and the rows that cover them stay open. Finding 70 is answered
by the repair of the CI time in this section.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 67
     - high
     - A drop made of a constant-gm current in a resistor rises with
       absolute temperature, by 1.54 from -40 to 85 C. Set to 0.35 V at
       -40 C it reaches 0.45 to 0.54 V at 85 C, where silicon's junction
       current is 24 to 440 times that at 0.35 V, while the model shows
       about 9 nA, so sign-off would pass it. Set to 0.35 V at 85 C it
       is 0.23 to 0.27 V at -40 C, and n1 - 1 then moves by 1.25 to 1.29
       over temperature.
     - Plan changed, not built. The drop adds a falling copy (VGS/R) to
       the constant-gm copy in one resistor and is held near 0.35 V at
       every temperature. The loop's output must reach the lowest gate
       voltage, at ss_cold.
     - vct_sky130:spec:junction and cmrr at seven corners (open), and
       the sizing report's hand diode estimate at 85 C (tonic:tool:junction,
       open).
   * - 68
     - high
     - With the forward bias held, n1 - 1 still rises with temperature,
       because 2 phiF falls by about 1.2 mV/K (1.17 from -40 to 85 C by
       hand; one 9/0.35 finger with a current that follows UT over a
       diffusion resistor gave gmb rising by 1.10, with process moving
       it by 1.1 % at most at each temperature). A composite resistor of
       zero coefficient leaves that rise whole, and its corner term is
       1.28, because the locked corners move every resistor type
       together. With 5 % of mismatch, s exp(6 sigma) is then at least
       1.28 x 1.17 x 1.35 = 2.03 against the 1.89 that 13 fine steps of
       5 % hold.
     - Plan changed, not built. The bias resistor is n+ diffusion
       (res_generic_nd, 1.19 over -40 to 85 C), whose rise offsets most
       of that of n1 - 1. The rest is taken up by the resistor's type
       and share or by a drop that falls slightly with temperature,
       chosen from the measured trend. The corner term is then 1.22.
     - vct_sky130:spec:gm_trimmed_mc (open), the spread budget of the
       sizing report's section 9, and a fresh-seed run at each review.
   * - 69
     - high
     - Mismatch of 5 % one sigma is out of reach with a 1/8 replica.
       M1R against M1 enters as dVT/(n UT) and M3R against M3 as dVT/UT,
       5 % a millivolt at -40 C. M1R alone gave 5.9 % on commit 614c067,
       and M1 cannot grow, because its well is most of the input
       capacitance. At 8 % the law holds a corner spread of only 1.17.
     - Plan changed, not built. The replica grows toward half a column
       with its current booked in the supply budget, or a loop holds the
       main columns' summed current. Each term is derived from the
       kit's mismatch model one device at a time before the law is
       fixed.
     - The mismatch terms of the spread budget (sizing report, section
       9), vct_sky130:spec:gm_trimmed_mc (open) and supply_current.
   * - 70
     - medium
     - The CI budget was called met on one block of six, and commit
       614c067 took 121 minutes on two cores. The SKY130 VCT took 17.5
       of the 60 minutes, 7 of them in its sizing report, so two kits'
       reports leave about 21 minutes of sign-off a kit, of which the
       VCT uses 10. The gyrator, the ramp (at least 400 clock periods of
       latch transient) and three faults must fit in the rest.
     - Fixed for the SKY130 VCT (findings 71 and 72 below). CI runs the
       sizing check, and the study runs in make report. Each block has
       a line in the README's CI time budget before it is added.
     - The CI time of each landing, against the README's budget.

CI took 121 minutes on two cores on commit 614c067, 68 of them in
``signoff run`` and 53 in the sizing report. A mismatch sample at
ss_cold_rlow took 40 s on average, against about 3.5 s on commit
61dd446. ngspice's ``rusage all`` after each analysis of one sample's
walk (ss_cold_rlow, sample 2, nine codes, alone on one core) gave the
causes. The first code solved in 9 Newton iterations and 0.12 s. Every
later code took 59 to 778 iterations, most with dynamic gmin stepping,
and the walk took 20.1 s. The nominal run's 16-code table took 25.6 s
and its point deck 58.6 s at the same corner, each operating point
taking 238 to 791 iterations. One iteration costs 3 to 17 ms on the
extracted netlist, so the time lay in the count of iterations and not
in loading or in the solver.

The count came from the nodeset. It is the schematic's operating point
at code 8, and it holds the outputs of the four trim inverters
(trimb0 to trimb3) at code 8's levels. At any other code the held
inverter outputs fight the inverters during the nodeset's iterations,
direct Newton then fails from the released point, and gmin stepping
takes over. With those four nets left out, every code of the same walk
solved in 9 to 12 iterations, and the walk took 2.8 s. The nominal
run's table took 4.8 s and its point deck 13.2 s, 8.6 s of it in the
two supply ramps, which start from a dead cell and take no nodeset.
The digital nets are now found by the seed run itself, which also
solves the code with every bit flipped. The changes are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Change
     - Reason
   * - The seed run solves the schematic at code 8 and at code 7, whose
       every bit differs, and leaves out of the nodeset each net that
       moves by more than half the supply between them. The nets left
       free are named in a comment line of the nodeset, and the ramps'
       check of the inner nets still covers them.
     - Finding 71. The flipped code costs one more operating point on
       the schematic, about 0.4 s a run.
   * - The operating points behind Gm are solved with ``reltol=1e-5``
       (ngspice's default is 1e-3). The supply ramps and the sizing
       report's step and sine keep the default.
     - Finding 72. It costs about one Newton iteration a code.
   * - The sizing report is split. ``make check`` runs sections 1 to 5
       (trimmed Gm, headroom, current budget, loop, step and sine) at
       the seven corners, and CI runs it. ``make report`` runs the study
       as well (trim steps over temperature, the hand window, the
       comparison with the full extraction and the spread budget) and
       writes doc/sizing_sky130.rst, which is committed.
     - Finding 70. The study's runs on the full extraction alone take
       about 200 s each.
   * - ``make check``, ``make report`` and CI's sizing check start as
       many tasks as there are cores (``nproc``).
     - The report ran two tasks at a time whatever the core count.

The designers' own findings of this repair are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 32 20

   * - No.
     - Severity
     - Case
     - Action
     - Covered by
   * - 71
     - high
     - The nodeset of every extracted run held the trim inverters'
       outputs at code 8's levels, so each other code's operating point
       took 59 to 791 Newton iterations, most with gmin stepping,
       against 9 to 12 without them. A mismatch sample's walk at ss_cold_rlow took
       20 s alone on one core, and about 40 s in CI on a busy machine.
     - Fixed. The nets that move by more than half the supply between
       code 8 and code 7 are left out of the nodeset.
     - deck.test 2.9 to 2.17, and the CI time below.
   * - 72
     - medium
     - At ngspice's reltol of 1e-3 Gm moved by about 2e-4 of itself with
       the path that Newton took from the nodeset. With the new nodeset,
       ss_cold sample 8 trimmed to code 11 (-1.365 %) where the old walk
       chose code 12 (+1.350 %), a near tie. At reltol 1e-6 the two codes
       read -1.385 and +1.349 %, so the old walk was right.
     - Fixed. The operating points behind Gm are solved with
       reltol 1e-5, which on that sample gives the values of the 1e-6
       run to the seven digits that ngspice prints.
     - deck.test 2.18 and 2.19, and the comparison of the 280 sign-off
       samples below.

The runs of the repair are given in the following table. Commit
c965cd8 holds the two bench changes and the split of the sizing report.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Run
     - Result
   * - ``.ci/run`` on a fresh clone of commit c965cd8, CI=true, an empty
       HOME, ``taskset -c 2,3``, with no other simulation on the machine
     - Exit 0 in 613 s and 1043 s of user CPU: views 8 s, tests 6 s
       (449 passed, 0 failed), ``signoff run`` 550 s (spec 445 s, faults
       104 s, no_startup caught), sizing check 49 s. SIGNOFF OPEN with
       lock, drc, lvs, pex and faults passing. On commit 614c067 the same
       command took 7287 s, with other runs on the machine's six other
       cores.
   * - The vct bench of ss_cold_rlow sample 5 (nine codes walked) on the
       netlist and header of that run, alone on one core
     - 14.6 s with the bench code of commit 614c067, 3.9 s with that of
       c965cd8. Samples 9 and 40, also nine codes, took 3.6 and 3.9 s.
   * - ``signoff sim signoff/vct_sky130.toml vct --samples 40`` on commit
       614c067 against the ``signoff run`` of c965cd8, 287 runs of the
       vct bench at the seven corners
     - Every one of the 280 samples trims to the same code. gm_err_pct
       differs by at most 0.016 (ff_hot sample 36, 1.651 % before and
       1.667 % after, where a run at reltol 1e-7 gives the new Gm to
       seven digits). The nominal figures differ by at most 0.0004 in
       gm_cm_err_pct and gm_err_pct, 0.0002 uS in Gm and 0.0002 uA in
       idd_ua, and every other figure is the same to the digit printed.
       gm_trimmed_mc misses on the same 21 samples.
