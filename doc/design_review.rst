Design review
=============

This table holds every finding of the design review of the plan (R1 to R11), every case of the second review of the plan (S1 to S4), the findings from trying a fresh clone as a new user and from the review of the lock copies and of bad input (U1 to U8), the findings from bringing kagen to SG13G2 (K1 to K8), the findings from building the reference (V1 to V17), the findings of the review of the reference's new start-up and mismatch shares (B1 to B3 and B5; B4 comes with the clamp), the findings of the review of the plan's architecture change for the second review's cases (A1 to A4), the findings of the review of the regulator's two-stage amplifier and of its brown-out (C1 to C5), and the findings of the review of the SKY130 input clamp (E1 to E8). Each row gives the failing case, its severity, the fix, and the test or run that covers it, or states that nothing covers it yet.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A reference whose CTAT part is a thick-oxide gate-source voltage moves about 35 mV (SKY130) and 45 mV (SG13G2) between tt and the slow or fast corners. That alone takes vdd1 out of 0.95 to 1.05 V.
     - high
     - The CTAT part is the emitter-base voltage of a vertical PNP (pnp_05v5, pnpMPA), summed in current mode with a PTAT current. The vdd1 error is budgeted, and the reference is chosen by a five-corner run of the reference alone before the amplifier is sized. The SG13G2 corners also set the HBT model corner.
     - The reference alone, on the schematic: the rows ref_vref, ref_line and ref_current_line of the regulator configurations, run by ``signoff sim signoff/ldo_KIT.toml ref ref_startup --schematic`` at the five corners, and studies/reference at the crossings. On 2026-12-23 vref stayed within 14.4 mV of 1.0 V on SKY130 and 12.4 mV on SG13G2 over all of them (see the reference page). The vdd1 and vdd2 rows will cover the regulator once it is built.
   * - R2
     - At 1.5 V input and ss_cold there is no headroom for a PMOS cascode stacked on a PMOS diode, and the NMOS input pair accepts only a narrow common-mode range near 1.0 V on SKY130.
     - high
     - The reference has no stacked PMOS cascode, though a wide-swing cascode is allowed. Every branch is in the headroom budget. The amplifier compares vdd1 itself, brought in on the sense port, with a reference of about 1.0 V.
     - For the reference, the rows ref_line and ref_current_line (1.5 V against 2.4 V input, at every corner, not only ss_cold) in the same runs. On 2026-12-23 the worst shifts were 0.081 % and 0.180 % on SKY130 at ss_cold with low resistors, and under 0.01 % on SG13G2. For the regulator, the vdd1 row at 1.5 V input at every corner in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: the lowest vdd1 was 0.9865 V, at ss_cold, 1.5 V and 5 uA.
   * - R3
     - The extracted regulator has only vin, vdd1, vdd2 and vss as ports, so the loop bench has nowhere to open the loop.
     - medium
     - The regulator has a sense port. It is joined to vdd1 in the tile and in every bench except the loop bench.
     - On the schematic, benches/loop.sp opens the loop at the sense port at every corner, input and load in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic, and sizing/second_source.py holds its unity-gain frequency at tt, 2.4 V and 5 uA (73.0 kHz) to the sizing code (70.4 kHz). The extracted netlist is not covered yet, because the layout is not drawn.
   * - R4
     - Halving the reference resistor might leave iq under 2 uA, and the plan would then have moved the fault to another row.
     - medium
     - The fault keeps spec:iq and is planted in the generated sizing table. A miss stands in signoff/pending. The plan's estimate puts about 0.6 uA in reference-derived branches, which gives about 2.3 uA under the fault at ff_hot.
     - Not covered yet, because the fault entry is not planted. The sizing code now budgets every branch at each corner, the clamp's among them, and its 0.653 uA at ff_hot, 3.3 V and no load agrees with the dc bench's 0.669 uA within 2.4 % (sizing/second_source.py after the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic with the clamp in place). The fault's run, with iq at ff_hot held against the hand figure, will cover the case.
   * - R5
     - A via stack is a single net, so the extracted netlist shows no resistance for it, and its test cell has no second port to measure between.
     - medium
     - The via test cells carry a MOS terminal up to a top-metal pin. The stack's resistance is checked against a hand count of cuts in a unit test.
     - DRC and LVS of the via_min, via_typ and via_large cells in ``signoff run signoff/primitives_sky130.toml``, and the unit test tests/test_via_stack.py, which holds a stack's resistance to a hand count of cuts. The SG13G2 via cells are not built yet.
   * - R6
     - The request named KLayout for LVS on SG13G2, while the sign-off command runs Magic extraction and a netgen comparison.
     - low
     - LVS for sign-off is still the command's Magic and netgen run. The project's own run of the kit's KLayout LVS deck (checks/klayout_lvs.py, ``make klayout-lvs``, part of ``make test``) checks every cell of signoff/primitives_sg13g2.toml against the same schematics, and the pending row lvs_klayout:sg13g2 says so. The deck reads kit devices only from element lines, so the run writes a copy of each schematic with its X calls to kit devices as M and Q lines. It runs flat, without the deck's simplify step, which merges fingers, and with top-level pins. A cell matches only when the deck's log says so and its report pairs every circuit, device, net and pin. The regulator's SG13G2 cells join the run when they are drawn.
     - tests/test_klayout_lvs.py: reports matched, mismatched, missing and garbled, every input that stops a cell, the planted patch tests/cases/klayout_lvs/gate_on_drain.patch on a copy of mos_sg13_hv_nmos_typ, which must fail, and one clean cell through the kit's deck. In ``make klayout-lvs`` on 2026-12-23 the three ring cells stand as listed misses, because the deck purges the rings' nets, which reach no device.
   * - R7
     - A wildcard pending row hides a row that was met once and fails again later. The out_of_reach key sits in the locked row, where the project cannot write it, and the next-release rows hold back every release.
     - medium
     - Once a layout exists, its wildcard is narrowed in the lock to the rows still open. out_of_reach is written into the lock on the evidence of three recorded attempts. The next-release rows stay, because the list holds everything that is not built yet.
     - Not covered yet, because no regulator layout exists. Once the lock is narrowed, a copy with vdd1 broken must fail CI.
   * - R8
     - The feedback_open fault leaves the amplifier gate floating. The SG13G2 operating point is then singular, and the fault shows up as a simulator failure instead of a failed row.
     - medium
     - The fault's own patch will add the shunt it needs. No [spice] option of the configuration puts rshunt on every node, because that would add a picoampere start current to every run of the reference (B2).
     - Not covered yet, because the SG13G2 regulator and its faults are not built. The fault must run at five corners with no singular matrix and give vdd1 within 50 mV of vin.
   * - R9
     - About 300 pF of cap_cmim needs about 200000 um2, above the 174800 um2 that rule MIM.gR allows on SG13G2. The droop budget also used typical capacitance.
     - medium
     - The SG13G2 kit table holds MIM to about 170000 um2. Decoupling and the loop response target are set for each kit at its low-capacitance corner.
     - Not covered yet, because the SG13G2 kit table and the MIM array are not built. The SG13G2 ldo DRC, and a unit test that sums MIM area against the kit's limit with a case just past it, will cover it.
   * - R10
     - Several steps of the order of work were two to four times the intended size of about three hours.
     - low
     - The order of work is split into 16 steps, each ending on a sign-off or test result.
     - None needed, as this concerns planning only.
   * - R11
     - The plan gave the change of a PTAT voltage over -40 to 85 C as 26 %. It is 42 % of its value at 27 C.
     - low
     - Corrected in the plan.
     - None needed.

Cases of the second review
--------------------------

The second review of the plan found these cases by reading the plan and the specification, without simulation. S1 and, on SKY130, S3 are covered on the schematic. Each case stands in signoff/pending until its run passes on the layout of both kits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The loop has no compensation and no phase-margin limit. With the pass-gate pole and the output pole both below crossover, the loop can ring while every row passes, because the dc and ac analyses solve an unstable circuit, PSRR is read on either side of the peak, and no transient runs at zero load.
     - high
     - The whole MIM bank sits on vdd1 (see A2). The amplifier drives the pass gate through a current-mode driver whose pole follows the load, and a lag network of 4 Mohm and about 36 pF from the amplifier output to vin places a zero near 1 kHz. The loop bench fails below 45 degrees of phase margin.
     - The row loop_phase_margin at every corner, at 1.5, 2.4 and 3.3 V input and at 0 and 5 uA load, in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: 51.4 to 70.1 degrees, the least at ff_hot, 3.3 V and no load. It stays in signoff/pending until the layout exists.
   * - S2
     - On a fast step of vin to 3.3 V with no load, the amplifier has no tail current until the reference is up, so the pass gate lags vin and the pass device can charge vdd1 above the rating of the thin-oxide ROM devices. The divider discharges vdd1 slowly, and the startup row steps only to 1.8 V with 5 uA load and reports time, not peak.
     - high
     - The pass gate is held at vin until the reference and the amplifier are biased.
     - Not covered yet, because the regulator is not built. A 3.3 V start-up run with no load at every corner, which limits the peak of vdd1 to the thin-oxide rating, will cover it. The case stands in signoff/pending as startup_peak.
   * - S3
     - No surge current or highest safe vin is given for the clamp, and no bench takes vin above 3.3 V, so a clamp that never conducts meets every row. A stack of native devices sized for low leakage at 3.3 V and 85 C may conduct little more above 3.3 V, so a strong field can drive vin past the device ratings.
     - high
     - The surge is 100 uA and the highest safe vin 5.0 V on SKY130, the rating of the g5v0d10v5 devices. The SKY130 clamp is a comparator against vref driving an enhancement shunt (A1), and the native device serves in none of its places (regulator page, section Input clamp).
     - On SKY130, the rows clamp_surge, clamp_peak and clamp_leakage at every locked corner in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: vin at 100 uA at most 4.423 V, the peak after a 100 uA step into a running input at most 4.485 V, and the clamp current at 3.3 V at most 0.133 uA, all at ss_cold or ff_hot. The crossings and 40 mismatch samples at each corner ran in ``make -C studies/clamp clamp`` on 2026-12-23. The rows stand in signoff/pending until the layout exists. SG13G2 is not covered yet.
   * - S4
     - The plan does not say whether wl must be low while pre_n is low. A controller that holds the selected wordline through precharge makes every programmed cell on that row fight its precharge device, which loads vdd1 far beyond its 5 uA, while a bench that raises wl only after precharge still reads every bit correctly.
     - medium
     - The wordline drivers are gated by pre_n inside the ROM. The read cycle is stated with its phase order, shortest precharge, and shortest and longest evaluation.
     - Not covered yet, because the ROM is not built. The rom bench, run on the stated read cycle with wl held high through precharge, will cover it. The case stands in signoff/pending as rom_read_cycle.

Cases of the review of the architecture change
----------------------------------------------

The second review's cases changed the plan, and one reviewer worked the changed plan through by hand and with short ngspice runs (a real pass device, a behavioural amplifier, passives scaled to the corners). A1 and A3 concern the clamp, which is built on SKY130 only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - A1
     - No diode stack with a resistor and a shunt holds both clamp rows on SKY130 over corners. Three enhancement diodes with 10 Mohm and a 100/1 shunt leak 0.46 uA at ff_hot and 3.3 V and still need 5.49 V for 100 uA at ss_cold, four never pass 100 uA below 6 V at ss_cold, and native stacks leak even fourteen high. The trip point moves about 1.6 V between the corners.
     - high
     - The clamp compares a high-ohmic divider of vin with the voltage reference and turns on an enhancement shunt through a comparator, whose currents count in iq. The devices that the request names are used where they serve, and the regulator page records where they cannot.
     - On SKY130, the clamp bench at every locked corner in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: vin at 100 uA 4.338 (ff_hot) to 4.423 V (ss_cold), and the clamp's current at 3.3 V 0.086 (ss_cold) to 0.133 uA (ff_hot). The trip moves 52 mV over the locked corners (trip_v 4.158 to 4.210 V). The same bench at the crossings, and the clamp and reference alone over 40 samples at each corner, in ``make -C studies/clamp clamp`` on 2026-12-23 (regulator page, section Input clamp).
   * - A2
     - A small MIM on vdd1 with the main bank behind a series resistor gives 56 to 73 degrees of margin, but the PSRR at 1 MHz and 5 uA falls to 22.4 dB at ss_cold and 1.5 V, because above the zero the bank is seen through the resistor. A smaller resistor restores the PSRR and loses the margin at ff_hot with no load.
     - high
     - The whole MIM bank sits on vdd1, and the phase lead is taken in the amplifier. The sizing code computes the margin and the PSRR of one sizing together.
     - The sizing code (``python3 -m sizing.regulator sky130``) gives 54.1 degrees at ff_hot, 3.3 V and no load, and 33.6 and 39.8 dB at 100 kHz and 1 MHz at ss_cold, 1.5 V and 5 uA. In the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic with the clamp in place the same sizing gave 51.4 degrees and 29.5 and 34.3 dB at those points. The hand PSRR at 100 kHz misses the bench by more than 3 dB at tt (see the regulator page), and that miss stands in signoff/pending.
   * - A3
     - On SG13G2 the clamp window of 3.3 to 3.6 V is plus or minus 150 mV around a 3.45 V trip, and the reference's corners, its mismatch, the comparator's offset and the divider's ratio move the trip by 191 mV in the worst case and 156 mV in a root sum.
     - high
     - A higher short-term limit from the kit's process specification is cited if one exists. Otherwise the clamp alone runs at five corners and 40 samples before its layout, and clamp_surge on SG13G2 stays listed with its best figure. No trim in this release.
     - Not covered yet, because the SG13G2 clamp is not built.
   * - A4
     - The quiescent estimate scaled only the reference to ff_hot. With the amplifier tail and the divider scaled too it reached 1.98 uA at ff_hot and 3.3 V with no load, before the hold and the clamp's comparator.
     - medium
     - Every branch is budgeted at each corner by the sizing code, with an 8 Mohm divider.
     - The iq row at every corner in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic, with the clamp in place: 0.846 uA at most (ff_hot, 3.3 V, 5 uA), and 0.669 uA at ff_hot, 3.3 V and no load against the sizing's 0.653 uA (sizing/second_source.py).

Findings of the review of the two-stage amplifier
-------------------------------------------------

The regulator as first sized on SKY130 drives the pass gate through a second stage, which the plan's single-stage amplifier does not have: a PMOS from vin driven by the amplifier output, an NMOS mirror of ratio 4 that pulls the pass gate down, and a PMOS diode at the pass gate that the 30 pass devices mirror. A lag network at the amplifier output and a low-pass filter on vref complete the change. One reviewer read the requirements and the change and ran a scratch copy of the netlist with ngspice on 2026-12-23 (start-up, brown-outs, load steps, 40 mismatch samples at five conditions, loads between 0 and 5 uA, input down to 1.2 V). Its decks are not kept in the tree. What held: vdd1, vdd2, iq, PSRR and the margin over the loads in between, the start-up peak with the hold (1.013 to 1.050 V), and the headroom at 1.5 V and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Start-up and brown-out recovery are slow. With vin stepped to 1.8 V in 1 us and 5 uA load, vdd1 reached 50 mV of its final value after 442 us at ff_hot and 1772 us at ss_cold, against the 50 us of the stretch row startup. The lag capacitor holds the amplifier output at vin, and the 26 to 55 nA tail slews it down by about 1 V. After a 10 us brown-out to 0 V, vdd1 took 123 us (tt) and 167 us (ss_cold) to return.
     - high
     - Open. A precharge of the amplifier output and the lag capacitor to their working level while the hold is asserted, and a bypass of the vref filter, are to be tried with the start-up bench.
     - Not covered yet. The start-up and brown-out benches of the regulator's transients will cover it, and the stretch row startup stands in signoff/pending with the review's figures.
   * - C2
     - A load step from zero load droops far. On 0 to 4 uA with 1 ns edges at 1.5 V, vdd1 fell 203 mV at ss_cold and 143 mV at ff_cold, against the plan's 100 mV budget, and 0 to 5 uA took vdd1 to 0.694 V at ss_cold. Releasing 5 uA lifted vdd1 to 1.078 to 1.113 V for several hundred microseconds. The loop's unity gain at no load (1.5 to 3.7 kHz) answers in 50 to 100 us, against the 6.7 us that the droop budget assumes. The locked droop row, 1 to 5 uA, held at 47 to 61 mV.
     - high
     - Open. A fast path from vdd1 into the gate driver, or an amplifier tail that grows with the load, is to be tried with the step bench. Raising the driver's bias alone made the droop worse (257 mV).
     - Not covered yet. The step bench, with the step from zero load, will cover it, and the droop row stands in signoff/pending with the review's figures.
   * - C3
     - The amplifier offset sits at the edge of its 10 mV share. Over 40 samples vdd1 less vref had a sigma of 2.76 to 2.81 mV and a systematic part of 0.4 to 2.1 mV, so 10.2 mV at ff_hot, 3.3 V and no load.
     - low
     - Declined for now. The random part, 8.4 mV at 3 sigma, is within the share, and the systematic part falls in the 5 mV share of line and load regulation. A load mirror of 20/8 dropped the PSRR at 100 kHz to 24.9 dB in a scratch run, and a pair of 20/4 alone lowers the sigma by only about 0.3 mV by hand at a cost of 1.5 dB of PSRR at 1 MHz.
     - The vdd1_mismatch row over 40 samples at tt in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: 0.9821 to 1.0178 V, which includes the reference's spread.
   * - C4
     - The hold path draws more than its share. The 100 Mohm hold resistor takes 41 to 42 nA at ff_cold and ff_hot and 3.3 V, against the plan's 0.02 uA for start-up and hold, and the gate driver takes about 4.3 % of the load, which the plan's table leaves out.
     - low
     - The sizing code budgets the hold as the lesser of the reference's unit current and vin over the hold resistor, and the gate driver with the divider's current. The iq row holds.
     - The iq row at every corner in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic with the clamp in place (0.846 uA at most), and the budget against the dc bench at ff_hot, 3.3 V and no load in sizing/second_source.py.
   * - C5
     - vin 0 V for 5 us behind 100 ohm, back to 3.3 V in 1 us: driver overpowers hold; vdd1 peaks 2.67 V (200 kohm), 1.85 V unloaded, settling 1.75 ms (ss_cold, scratch run 2026-12-24).
     - medium
     - Open.
     - None.

Findings of the review of the input clamp
-----------------------------------------

One reviewer, who had the requirements and the change, looked for failing cases in the SKY130 clamp as first sized (a 10/1 shunt and a 20 by 20 um Miller capacitor) and in the clamp port on the regulator, before the clamp joined the regulator. The reviewer ran scratch copies of the clamp with the reference at the five corners with ngspice on 2026-12-23, and no run of the whole regulator, of extracted netlists or of SG13G2. Those decks are not kept in the tree. What held: the leakage at 3.3 V (0.080 to 0.125 uA, and 0.1205 to 0.1278 uA over 20 samples at ff_hot), the trip window over 20 samples at ff_hot and ss_cold (0.2 uA reached at 4.26 to 4.50 V), the stability of the shunt loop with 1 pF to 10 nF of storage and series resistance at 10 to 300 uA, no latch at a low input on power-up from sources of 10 kohm to 3.3 Mohm, and the reference's start-up and vref with the clamp's gates on them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - A 100 uA surge into an input already running at 3.3 V overshoots 5.0 V. With the input released from 3.3 V as 100 uA steps in with a 1 us edge, vin peaked above 5.0 V at every corner with 1 nF of storage, and at 5.17 V at ss_cold with 3.3 nF. The comparator was running, and too slow, and the Miller kick was shared with the gate resistor's capacitance.
     - high
     - The shunt is 20/0.5 um in place of 10/1 (the same ratio with a quarter of the gate), and the Miller capacitor 30 by 30 um. A 40/1 shunt alone still gave 5.008 V at ss_cold with 3.3 and 10 nF in scratch runs.
     - The own row clamp_peak (100 pF of storage) at every locked corner in CI: 4.485 V at most, at ss_cold. The study ``make -C studies/clamp clamp`` on 2026-12-23 steps into 100 pF to 10 nF: 4.77 V at most, at ss_cold with 10 nF.
   * - E2
     - The bench read only the settled vin of a ramp from 0 V, which every case of E1 passes.
     - high
     - The bench has a third copy of the regulator, held at 3.3 V and then stepped with 100 uA, whose highest vin is the row clamp_peak.
     - clamp_peak in CI, as E1.
   * - E3
     - Little drive margin at ss_cold. The comparator's output swing is limited to about its tail current times the 100 Mohm gate resistor. With the 10/1 shunt, vin reached 5.05 V at 300 uA, and the settled vin at 100 uA spread with a sigma of 65 mV over 20 samples.
     - medium
     - The wider and shorter shunt needs less gate drive. The clamp is rated for the 100 uA of the row.
     - The study's 40 samples at ss_cold: vin at 100 uA 4.394 to 4.568 V.
   * - E4
     - The comparator's gate on the unfiltered vref carries input ripple into vref: at 1 MHz, tt and 3.3 V the ratio of vref ripple to input ripple rose from 0.064 to 0.233.
     - medium
     - Declined. The regulator's 10 Mohm and 1.8 pF filter takes it out before the amplifier. A separate filter for the clamp and the pair's bodies on their common source were not needed.
     - The psrr_100k and psrr_1m rows with the clamp in place, in the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic: 29.4 dB at 100 kHz and 33.9 dB at 1 MHz at least, against 29.2 and 33.8 dB before the clamp.
   * - E5
     - The clamp port can be left unjoined, and no check fails. With the port open a forced input rose to 86 V. Only the clamp bench exercises the clamp, and it joins the port itself.
     - medium
     - Kept, as the sense port is kept. The port is the only way to measure the clamp's current on the extracted regulator. The regulator page states that the tile joins it to vin.
     - Not covered yet. The tile's own check that clamp and vin are one net comes with the tile.
   * - E6
     - Without an input list the rows would run the fed copy at the corner's own input, and read 0.044 to 0.079 uA where 3.3 V gives 0.080 to 0.100 uA.
     - low
     - clamp_surge, clamp_peak and clamp_leakage carry at = {vdd = [3.3]}.
     - The rows' points in every run.
   * - E7
     - A trip measured at the first crossing of 0.2 uA read the kick of the power-up edge, which drives 0.72 to 1.31 mA through the shunt, and gave 3.300 V.
     - low
     - trip_v and onset_v are measured from 3 ms on, in the slow ramp.
     - sizing/second_source.py holds trip_v at tt to the hand trip within 2 %.
   * - E8
     - The Miller kick slows the power-up from a weak source. From 3.6 V through 100 kohm with 100 pF of storage, vin reached 3.0 V after 99 us at tt and 144 us at ss_cold, against about 20 us without the clamp, and the reference at ss_cold started 42 us after vin reached 1.5 V instead of 29 us.
     - low
     - Recorded on the regulator page. The start-up rows of the reference and the regulator run from an ideal source.
     - Not covered yet. A start-up bench with a source resistance would cover it, and none is planned in this release.

Findings from a fresh clone
---------------------------

These were found by running the README's commands on a fresh clone and by drawing sizes that no test used.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - On a fresh clone with kagen not installed, ``make`` stops with ModuleNotFoundError for kagen, and ``make test`` has no pytest. Only .ci/run installed kagen, so CI passed while the README's own commands did not.
     - high
     - The Makefile puts the tree on PYTHONPATH, so kagen is never installed, and installs klayout and pytest only where they are missing. .ci/run installs make and then runs ``make`` and ``make test``, nothing else.
     - .ci/run on a clean clone with an empty HOME, on a machine where neither kagen nor pytest was installed.
   * - U2
     - signoff/pending named no row for the primitives that are not built yet (pair, mirror, quad, high-resistance poly string, MIM array, vertical PNP) on either kit.
     - medium
     - One row for each, primitive:KIT:KIND, to be removed when that primitive's cells are in its kit's configuration.
     - tests/test_pending.py fails when a primitive is neither in its kit's configuration nor on the list, or is on both.
   * - U3
     - ``mos`` drew a one-metre finger without complaint, and a finger longer than the model bins of the kit reach gives no simulation. Inside the bins, the SKY130 models also fail ngspice's parameter check at the long end for narrow fingers (for example Pclm below zero for pfet_01v8 at w = 0.55 um and ff, past l = 6.19 um), so the bins alone overstate what can be simulated.
     - medium
     - Each device recipe holds the least and largest finger w and l that the kit's models simulate at tt, ss and ff, found by studies/model_range, and ``mos`` refuses a size past them with an error that names the parameter, the value and the model's range.
     - tests/test_mos.py (a value one grid step past each largest size, and the largest itself), and tests/test_model_range.py, which holds the kit table to the study and the study to the model bins, and runs ngspice one grid step on either side of each largest size.
   * - U4
     - On Debian 13 with only the system's folders on PATH and an empty HOME, ``make`` on a fresh clone stopped at build/.python, because pip refuses to install pytest into the system's externally managed Python (PEP 668). CI passed only because its PATH found another Python first.
     - high
     - The Makefile runs the python3 on PATH where klayout.db and pytest import, and otherwise makes a virtual environment in build/venv that sees the system's site packages, so that the kit's klayout module stays visible, and installs only what is missing there.
     - .ci/run runs ``make`` on a fresh clone with PATH limited to the system's folders, an empty HOME and PDK=sky130A before the README's commands. On 2026-12-23 this made the environment and took 5.5 s.
   * - U5
     - The Makefile passed the caller's PDK to xschem, so with PDK=sky130A the SG13G2 netlisting read the sky130A xschem files and added the sky130A symbol folder to its library path.
     - medium
     - Each kit's netlisting sets its own PDK (sky130A or ihp-sg13g2) and clears XSCHEM_USER_LIBRARY_PATH.
     - The fresh-clone step of .ci/run sets PDK=sky130A. On 2026-12-23 the SG13G2 reference netlist it wrote was the same as one written with PDK=ihp-sg13g2.
   * - U6
     - The pending row of the stretch row vdd1_3sigma claimed a fault of the command ('tool:'), while the locked row had the wrong statistic: the command's 3sigma is the pair of bounds about the mean. sizing/second_source.py held a copy of the sigma check in its place.
     - medium
     - The lock now states the row as a sigma of at most 10 mV on both kits, which the command judges itself. The untrue row and the copy of the check are gone, and the row stands in signoff/pending only when it is missed. A stretch row gates nothing, so a later miss prints without failing CI.
     - ``signoff lock`` and the ``signoff run signoff/ldo_sky130.toml`` in ``make test``, whose printout gives the row's figure.
   * - U7
     - The regulator's rejection study crashed on every input (too many values to unpack), because the sizing's corners had gained the sheet and the study still unpacked two. The start-up study, with ngspice off PATH, printed an error and then deleted its three committed tables.
     - high
     - Every study takes its corners from the locked limits files through one reader (kits.corners) and its kit facts from the kit module, and writes its tables only after every run has succeeded, all of them or none. Each study has a unit test that builds one of its decks, so a change of a name breaks a test and not a study run later. The studies that the sizing reads run before it (``make redesign``) and never import the sizing.
     - tests/test_bad_input_studies.py (test_startup_with_ngspice_off_path_keeps_the_committed_tables on the committed files, test_ngspice_off_path_keeps_the_tables, test_failing_ngspice_keeps_the_tables, test_tables_are_written_all_or_none, test_no_study_imports_the_sizing) and tests/test_study_decks.py. ``make -C studies/regulator table`` on 2026-12-23 wrote studies/regulator/rejection_sky130.csv byte for byte as committed.
   * - U8
     - Entry points of the sizing, the schematic generators, the studies and kagen took bad input silently or stopped with a traceback: a pass width of -10, ten or nan, a count of 10^8, an appended older characterisation, a reference ratio of 0, a second-source run with every row twice, a mismatch point at -1.5 V, --jobs 0, garbled or random tables, a klayout.db box, a flag of 'no', a via stack of 3000 um. ``make sizing`` with the kit nokit exited 0 after rewriting the other kit's files.
     - high
     - One kit module per kit (kits/sky130.py, kits/sg13g2.py) holds the device names, model libraries and corner mapping, symbols, passive figures and the bounds of sizes and counts. Each entry point ends on bad input with one line naming the input, the value and the rule. Tables, schematics and symbols are written together after everything they need has succeeded. kagen refuses a cell past the die edge of its kit before drawing, takes klayout.db boxes and refuses a flag that is not a bool.
     - tests/test_bad_input_sizing.py, tests/test_bad_input_studies.py, tests/test_kits.py and tests/test_kagen_bounds.py, one case for each row of the finding and a value just inside each bound. The die edge bounds a cell's extent and not its number of shapes, so a via stack near the die edge is still accepted and would take hours (kagen page, section Upper bounds).

Findings from bringing kagen to SG13G2
--------------------------------------

K1 was found by the first signoff run of the SG13G2 test cells. K2 to K8 were found by a review of the change that read the requirements, the kit's rule files and the new code, and drew and checked cells beyond the test cells with the kit's KLayout rule deck.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The first signoff run of the SG13G2 test cells failed Cnt.b in three cells (mos_sg13_lv_nmos_typ, mos_sg13_lv_nmos_large, ring_min). A tap ring contacted its four sides one by one, so the corner Cont of the top or bottom side lay 0.14 to 0.17 um from the first Cont of a left or right side. On SKY130 the mcon space happened to keep them apart.
     - high
     - The first cut of a left or right side keeps at least the cut space less the enclosure across the ring from the corner, for every cut level of the ring.
     - The drc check of signoff/primitives_sg13g2.toml. tests/test_sg13g2.py measures the least Cont distance in MOS and guard rings of sizes that broke the rule before the fix.
   * - K2
     - A large device broke the latch-up rule: ``mos(kit, layout, "thin_p", 50.0, 0.13, 100)`` on SG13G2 put P+ Activ more than 20 um from its N-well tie (LU.a). No primitive used the kit's latch-up distance.
     - medium
     - ``mos`` refuses a size that puts any source or drain farther from its body ring than the kit's latch-up distance (LU.2 on SKY130, LU.a and LU.b on SG13G2). The channel under a long gate does not count.
     - tests/test_mos.py (one size just inside and one just past the SKY130 limit, a long single finger, the distance function in both orders). On SG13G2 the valid model range keeps every finger within the limit, which tests/test_sg13g2.py draws at the widest finger.
   * - K3
     - ``via_stack(kit, layout, "Activ", "Metal1", w)`` alone fails Cnt.g, because a stack never draws diffusion or tap. SKY130 does the same.
     - low
     - No change. A stack on diffusion belongs to a device that draws the diffusion and its implant, as the reference manual says.
     - Nothing runs a stack on diffusion alone.
   * - K4
     - The names that both kits share (m1 to m5, top) worked in ``Block.box`` and ``via_stack`` but not in rule keys, ``cut_above``, ``Block.port`` or ``Block.pin``, which raised a bare KeyError.
     - medium
     - The kit table resolves a shared name in every rule key, cut lookup, port and pin, and a port on a layer without a label is refused with a KagenError.
     - tests/test_sg13g2.py and tests/test_both_kits.py.
   * - K5
     - The SG13G2 recipes first held model ranges that no study gave (w up to 1000 um). The SG13G2 models run in ngspice at every size tried up to 100 by 50 um, but their model files state a valid range up to 10 um in w and l.
     - medium
     - The SG13G2 recipes hold the stated valid range, which studies/model_range reads from the model files, and ``mos`` refuses a finger past it.
     - tests/test_model_range.py holds the kit table to the range in the committed study and the study to the model files.
   * - K6
     - A guard ring with metal wider than 10 um broke M1.f: ``guard_ring(kit, layout, (0, 0, 12, 12), inner_width=10.5, thick=False)`` left 0.48 um between the inner ring and the outer tap on Metal1, where 0.6 um is needed.
     - low
     - The kit tables hold the wide-line width and space of the first metal (M1.f, and m1.3ab on SKY130), and a wider ring keeps that space inside its inner ring and between its two rings.
     - tests/test_sg13g2.py and tests/test_guard_ring.py.
   * - K7
     - Some refusals named no rule (fingers below one, an unknown device) or no parameter (a via stack under a metal's area gave only the area).
     - low
     - The refusals of fingers, devices and stack sizes now name the parameter, the value and a rule, for fingers and devices a rule of kagen's own. A stack whose conductors are unknown or out of order is refused with the parameter, the value and the known conductors, without a rule.
     - tests/test_mos.py, tests/test_sg13g2.py, tests/test_via_stack.py, tests/test_kit.py.
   * - K8
     - Three SG13G2 rules were cited by the wrong name. The p-tap implant enclosure cited pSD.c (in NWell) where it serves pSD.c1 (in PWell), the pSD space to N+ Activ cited pSD.j1 alone, and the thin-oxide gate lengths cited Gat.a.
     - low
     - The p-tap enclosure is 0.03 um (pSD.c1). The pSD space to N+ Activ cites pSD.d and pSD.j1, because an NFET gate ends on the Activ edge. The thin-oxide lengths cite Gat.a1 and Gat.a2.
     - The drc check of signoff/primitives_sg13g2.toml after the change.

Findings from building the reference
------------------------------------

V1 to V8 were found while sizing and simulating the reference alone on both kits, by the sign-off command's schematic runs and by the device and crossing studies. V9 to V13 were found by a review of the reference that read the requirements and the change and simulated copies of the schematics with slow ramps, brown-outs, line steps, port loads and mismatch at other corners, on 2026-12-23. The review's decks are not kept in the tree. V9's ramps and brown-outs now have benches of their own (ref_ramp and ref_brownout). V14 was found while sizing the present start-up, and V15 to V17 by a review of it that read the requirements and the change and ran copies of the schematics with brown-out shapes, mismatch and hold resistors split in other ways, on 2026-12-23. Its decks are not kept in the tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The plan budgets 5 mV of vdd1 error for PNP and resistor mismatch in the reference and nothing for its transistors. With 10/2 PMOS mirrors and 10/2 pair units, 40 fixed-seed samples at tt gave a vref sigma of 58 mV on SKY130 and 26 mV on SG13G2, almost all from the subthreshold PMOS mirrors.
     - high
     - The mirrors have 0.1 V of source degeneration in xhigh or rhigh poly, and the mirror and pair devices are larger (SKY130 mirror 16/6, SG13G2 10/3, pair units 20/4). The sigma is now 10.3 mV on SKY130 and 7.1 mV on SG13G2. That is still above the 5 mV budget, and on SKY130 three sigma of the reference alone (31 mV) is above the 30 mV of the vdd1_3sigma stretch row. Larger mirrors slow the start-up past 50 us at ss_cold, so no more area was spent. Under B1 the SG13G2 pair units and mirror grew (40/8, 14/4.2) and R1 became four parallel strips on both kits: 4.6 mV on SG13G2 and 8.5 mV on SKY130 against the 6 mV that the 18 mV share allows.
     - ``signoff sim signoff/ldo_KIT.toml ref --schematic --corner tt --samples 40`` (reference page). Since B1 the row ref_vref_3sigma runs 40 samples at tt, ss_cold and ff_hot in CI: met on SG13G2 at 4.6 mV, missed on SKY130 at 8.5 mV and listed in signoff/pending (``signoff run signoff/ldo_KIT.toml``, 2026-12-23).
   * - V2
     - An operating point of the reference can land in the zero-current state, because the start-up circuit has no dc path. The first ref bench, an ``op``, printed vref = 0.1 mV at ss_hot and 1.5 V after a sizing change.
     - medium
     - The ref bench is a transient from power-up that holds 2.4 V, 1.5 V and the row's input for 300 us each and reads vref at the end of each.
     - benches/reference.sp, in every run above.
   * - V3
     - ngspice applies no temperature coefficient to res_xhigh_po, because its body is a behavioural resistor, while the model card states tc1 = -2.47e-3. The hand sizing first used the card and missed the simulated currents by 15 % at -40 and 85 C.
     - medium
     - The sizing follows the simulation on SKY130. Silicon that follows the card would draw about 17 % more current at 85 C than simulated, which puts the reference's iq at ff_hot near 0.32 uA against its 0.40 uA share.
     - tests/test_sizing.py holds both kits' resistors to ngspice at one point, and the hand figures of the reference page to the schematic at the corners.
   * - V4
     - A start-up that pulls the mirror gate to ground, released by the pair's gate voltage, took vref to 1.35 V at 1.5 V input and 2.9 V at 3.3 V input before it settled, and the regulator follows vref at start-up.
     - high
     - The start-up only lifts the NMOS cascode gate through a weak PMOS (0.5/8) held on by a capacitor, and the mirror gate releases it once the mirrors conduct. The highest vref on the way up was then 1.04 V. That start-up was replaced by the present one (V9), which injects into ncas and nbias and never pulls pg, and whose peak is 1.017 V at most.
     - The rows ref_startup and ref_peak at 1.5 and 3.3 V input at every corner.
   * - V5
     - On SG13G2 a 1 us step of the input to 3.3 V at ss_cold leaves the mirror gate 0.9 V below the input, so a release device sized like SKY130's (4/1) turned on at once and the reference took 152 us to start.
     - medium
     - The SG13G2 release device is 1/4, so the lag alone cannot charge the kick capacitor before the mirrors conduct. A weaker one (0.5/8) held the kick too long at ff_hot and 3.3 V, and vref peaked at 1.063 V. The present start-up (V9) has no release device and no kick.
     - The row ref_startup at 3.3 V input.
   * - V6
     - With trapezoidal integration the current of the source on the iref port rang by 6 % at tt on SG13G2 long after the reference had settled, which read as a 6 % line shift.
     - low
     - Both reference benches set ``.option method=gear``.
     - The row ref_current_line.
   * - V7
     - The SG13G2 schematic first gave 20 um devices as one finger, past the 10 um that the model files state, where kagen would draw two.
     - low
     - The SG13G2 schematic gives ng so that each finger holds at most 10 um, and the characterisation runs the same devices.
     - tests/test_sizing.py holds every transistor of both tables to its model's stated range.
   * - V8
     - The pair voltage characterised with the eight units' drains at their gate voltage put vref 8.5 mV low at tt on SKY130 against the hand figure, because the units work 0.2 V lower under their cascodes.
     - low
     - The characterisation measures the pair as built, under cascodes whose gates are the cascode drop above the unit's gate. Hand and schematic now agree within 0.1 mV at tt on both kits.
     - studies/devices and the second-source table of the reference page.
   * - V9
     - The start-up rests on one capacitive kick. On a 10 ms input ramp to 1.5 V at ff_hot the SKY130 kick capacitor charges on the way up and the reference starts 1114.5 us after the ramp ends. Ramps of 70 to 300 ms at the cold corners and a brown-out from 3.3 V to 0 V and back leave SKY130 off for 800 us to 147 ms.
     - high
     - The kick is gone. A copy of the mirror current lifts a node that a resistor of 250 Mohm (SKY130) or 280 Mohm (SG13G2) holds at ground, and while the node is low two long PMOS devices inject current into ncas and nbias. Nothing in the path holds charge or latches, so it injects again whenever the copy is absent (reference page, section Start-up).
     - The rows ref_ramp (10 ms), ref_ramp_slow (100 ms), ref_ramp_slow_1s (1 s, at ss_cold and ff_hot) and ref_brownout, run by ``signoff run signoff/ldo_KIT.toml`` in CI on both kits, and the dc sweep of studies/reference/startup.py.
   * - V10
     - ref_startup compared vref only with its own final value. With the kick removed the reference never started, vref ended at 0.2 mV, and ref_startup still passed at two crossings.
     - medium
     - The row ref_final holds the final vref of the start-up bench to 0.97 to 1.03 V.
     - The row ref_final at 1.5 and 3.3 V at every corner.
   * - V11
     - vref follows fast input steps. A step from 1.5 to 3.3 V in 1 us lifted vref to 1.43 V on SKY130 for about 4 us, and the step back dipped it to 0.63 V.
     - medium
     - Not fixed in the reference. What reaches vdd1 depends on the amplifier and the decoupling.
     - Not covered yet. The regulator's line-step and PSRR benches will cover it.
   * - V12
     - Loads on the exported ports slow the start-up and move vref. 1 pF on ncas stretched the start-up to 94 to 99 us, 1 pF on nbias to 52 us, and 1 nA of dc load on vref, nbias or ncas moved vref by 6 to 9 mV.
     - medium
     - The ports take gates only, with the capacitance limits stated on the reference page.
     - Not covered until the regulator's start-up bench runs with the amplifier on these ports.
   * - V13
     - The mismatch row runs at tt only. At ss_cold and 1.5 V, 40 samples of the SKY130 reference spread from 0.961 to 1.006 V, below 0.97 V.
     - medium
     - The row ref_vref_3sigma runs at ss_cold and ff_hot as well as at tt. The window of ref_vref_mismatch still runs at tt only, and on SKY130 one of 40 samples at ss_cold and 1.5 V lies at 0.9676 V with the present start-up. Not fixed on SKY130, see B1.
     - ``signoff sim signoff/ldo_KIT.toml ref --schematic --corner ss_cold --samples 40 --at vdd=1.5`` (2026-12-23, reference page, section Mismatch): SG13G2 0.984 to 1.005 V, SKY130 0.968 to 1.004 V. ref_vref_3sigma in CI.
   * - V14
     - The start-up's hold resistor carries a capacitance to the substrate that the kit's model puts half at each end. Drawn as one device, that half sat on the node that the copy has to lift, the injection ran on after the reference was up, and vref peaked at up to 1.42 V on SKY130 and 1.51 V on SG13G2 after a 1 us step to 3.3 V. These came from design runs on copies of the schematic outside the tree, on 2026-12-23, whose decks are not kept.
     - high
     - The schematic gives the hold resistor as ten segments in series, as its layout will be, so that the first segment isolates the rest of the capacitance. vref now peaks at 1.010 V on SKY130 and 1.017 V on SG13G2 at the locked corners, and at 1.033 and 1.018 V over the crossings (ref_peak, 1.05 V).
     - The row ref_peak on the schematic. The extracted netlist decides it, because the layout's capacitance along the resistor replaces the model's.
   * - V15
     - On SKY130 the start-up is slow to come back after a short brown-out, and after one that returns to the bottom of the input range. With vin at 0 V the node su stays near 0.67 V, held by MSENSE's drain junction, and the return edge couples it up further through the injectors' gates. The injectors conduct only once su falls about 1 V below vin, and su falls only through the 250 Mohm of RHOLD. At ss_cold, 20 us at 0 V and a return to 1.5 V took 176 us, and 4 us at 0 V and a return to 2.4 V took 56 us.
     - high
     - Not fixed. It needs a start-up node that falls within microseconds once the copy's current is gone, while the path still draws under 0.02 uA. A sink mirrored from the hold current, with the resistor's capacitance off the node, and an injector that does not fake the sensed current are the directions the review found, and neither was tried to the end.
     - The row ref_brownout_edges (0 V for 4 or 20 us, back to 1.5 or 2.4 V in 1 or 30 us), missed on SKY130 and listed in signoff/pending with its figure. The rows of the issue's brown-outs (ref_brownout) are met.
   * - V16
     - MSENSE reads the mirror gate pg alone, so it reports current where the mirror's cascodes pass none. On SG13G2 at ss_cold, 4 us at 0 V and a return to 1.5 V over 30 us took 303 us from vin regaining 1.5 V, with su at vin and vref near 0.1 V for most of it. A cascode on MSENSE with gate pc, tried in a design run, did not mend it: after 4 us at 0 V and a 10 us return edge to 1.5 V it took 246 us from the start of the return, against 151 us without it.
     - high
     - Not fixed. See V15.
     - The row ref_brownout_edges, missed on SG13G2 at ss_cold and ff_cold with the 30 us return edge, and listed in signoff/pending.
   * - V17
     - The brown-out figures depend on how the hold resistor's capacitance is spread. Split into 40 segments instead of ten, the SG13G2 reference took 251 us after 4 us at 0 V and a return to 1.5 V at ss_cold, against 27 us. The listed rows held with 1 and with 40 segments.
     - medium
     - Not fixed. The layout's resistor is continuous, so the extracted netlist will behave more like the finer splits.
     - Not covered until the reference has a layout and its rows run on the extracted netlist.

Findings of the review of the start-up and mismatch change
-----------------------------------------------------------

One reviewer, who had the requirements, the plan, the reference as first built and a probe of its start-up, worked the change for a sensing start-up and the new vdd1 shares through with short ngspice runs on the built schematics. The budget sums, the amplifier's share, the off-state leakage of a start-up path and the 50 us bound held. B4 (the SG13G2 clamp window) comes with the clamp.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The 18 mV share of the reference's mismatch at three sigma and the 50 us start-up at ss_cold pull against each other where area does the work. With the pair and mirror devices 2.5 times wider the SKY130 sigma fell only from 10.3 to 8.1 mV, while the start-up at ss_cold grew from 41 to 121 us at 1.5 V and 168 us at 3.3 V and vref peaked at 1.080 V. No device dominates the spread: the mirror diode 5.9 mV, the unit NMOS 4.9 mV, R1 and its source resistor 2.7 mV each, at tt.
     - high
     - A sensitivity table on each kit first, then the levers it points to, area last, with a sigma of 5.4 mV as the aim. R1 is drawn as four parallel strips on both kits. On SG13G2 the pair units grew to 40/8 and the mirror to 14/4.2, and the sigma fell from 7.4 to 4.6 mV with every start-up row held. On SKY130 every lever that lowered the mirror's or the pair's share slowed the start at ss_cold past 50 us, in the single levers and in three recorded attempts at a start-up that also drives the mirror gate. SKY130 keeps its area at 8.5 mV, and ref_vref_3sigma stands in signoff/pending with that figure.
     - The study ``make -C studies/reference mismatch KIT=KIT`` (studies/reference/mismatch_KIT.csv), the rows ref_vref_3sigma and ref_vref_mismatch over 40 samples, and ref_startup and ref_peak at every corner, in CI (reference page, section Mismatch, 2026-12-23). tests/test_sizing.py holds the hand prediction to the 40-sample run within 30 %. Not met on SKY130.
   * - B2
     - A run with a lower gmin cannot show that the start does not rest on picoamperes. Junction leakage stays, the SG13G2 PSP models keep their own gmin of 1e-15 S, and an rshunt of 1e12 ohm on every node would add 1.5 to 3.3 pA out of the mirror gate in every run.
     - medium
     - A copy of the ramp bench, benches/reference_leak.sp, plants 100 pA from vin into the mirror gate and 100 pA out of nbias and ncas, against the start. It must give the verdicts of the plain benches. rshunt moves into the feedback_open fault's own patch (R8).
     - The row ref_start_leak, after a 1 us step and a 100 ms ramp to 1.5 and 3.3 V at ss_cold and ff_hot, on both kits in CI. The worst is 36.0 us on SKY130 and 33.1 us on SG13G2, both after the step at ss_cold (2026-12-23).
   * - B3
     - The slow rows did not fit CI. A 1 s ramp at a 1 us step took 1464 s and 1.19 GB of one core on SKY130, most of it a backward search over a million points, and six ramps at five corners, doubled by the leak copy, came to about 510 core minutes.
     - medium
     - The 1 s ramp runs at ss_cold and ff_hot only. The ramp, brown-out and leak benches step at 10 us and find the start with a measure. Each bench was timed on both kits before it joined CI, and a dc sweep of vin is the first look at the slow-ramp limit.
     - One run of each bench on each kit, and a 1 us against a 10 us step, tabled on the reference page (section Start-up). The time of each sign-off run is printed by ``make test``.
   * - B5
     - A start-up path fed from vin draws most when cold (a pfet_g5v0d10v5 0.5/20 carries 2.53 uA at ff_cold against 1.78 uA at ff_hot), so a budget held at ff_hot understates it.
     - low
     - The start-up share is held at ff_cold and 3.3 V too, and ref_iq includes the start-up path. The path's running current is set by its hold resistor, sized for 18 nA at 3.3 V at the low-resistance corner and the end of the temperature range where the kit's card puts it lowest.
     - The row ref_iq at every corner at 1.5, 2.4 and 3.3 V, and the running current of the path at every corner in studies/reference/startup.py (reference page, section Start-up).
