Regulator
=========

The regulator (cell ldo) makes vdd1 = 1.0 V from vin, the clamped rectifier output of the tag, and takes vdd2 = 0.5 V from a resistor divider on vdd1. It is drawn by kagen on SKY130 and SG13G2 with the same topology and ports. The circuit follows the regulator of "Design of new power generating circuit for passive UHF RFID tag" (section 2.3) and the reference of "Design of UHF CMOS Front-ends for Near-field Communications" (section 4). It works from 1.5 to 3.3 V input, with 0 to 5 uA load on vdd1 and from -40 to 85 C. No part of the regulator is built yet, and this page describes the planned design.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - function
   * - vin
     - clamped rectifier output, the supply of the regulator
   * - vdd1
     - regulated 1.0 V output for the control logic and the ID ROM
   * - vdd2
     - 0.5 V divider tap for the analog front end, with no DC load
   * - sense
     - amplifier input, joined to vdd1 in the tile
   * - vss
     - ground

A PMOS pass device from vin to vdd1 is driven by a single-stage error amplifier with an NMOS input pair and a PMOS mirror load. The mirror is referenced to vin, so the pass gate follows vin at frequencies where the loop gain has fallen. The gate-source voltage of the pass device then stays nearly constant, and the vdd1 decoupling divides what couples through the pass device. This is how the PSRR at 1 MHz is met with a loop bandwidth far below 1 MHz.

The amplifier compares vdd1 itself, brought in on the sense port, with a reference of about 1.0 V. At 1.5 V input and ss_cold the input pair works only for a common mode near 1.0 V, so no divider sits between vdd1 and the amplifier. The sense port is joined to vdd1 in the tile and in every bench except the loop bench, which opens the loop there. A user can also sense vdd1 at the load.

A subthreshold self-biased current reference biases the amplifier and the voltage reference. Its current is I = n V_T ln(Q) / R, where Q is the ratio of the two NMOS widths and R is the reference resistor. It has no stacked PMOS cascode, because that does not fit in the headroom at 1.5 V input. The voltage reference sums a PTAT current and the emitter-base voltage of a vertical PNP in current mode into a resistor. A start-up circuit pulls the reference out of its zero-current state and then turns off. The reference is built as a schematic on both kits and has its own page in this manual.

The divider sets vdd2 = vdd1 R_bottom / (R_top + R_bottom) with equal halves. The plan's estimate for the divider is 4 Mohm in total, drawing about 0.25 uA. A diode stack clamps vin before it reaches the regulator, and its leakage at 3.3 V counts in the quiescent current. MIM decoupling on vdd1 and vdd2 is stacked over the circuit and sized for each kit at its low-capacitance corner. The plan's estimate is about 267 pF on SKY130 and about 230 pF on SG13G2, where the kit table holds the MIM area to about 170000 um2 to meet rule MIM.gR. A double guard ring, an inner P+ tap ring and an outer N-well ring, surrounds the amplifier and the reference.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - part
     - SKY130
     - SG13G2
   * - pass device, amplifier, current reference
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - sg13_hv_pmos, sg13_hv_nmos
   * - PNP of the voltage reference
     - pnp_05v5
     - pnpMPA
   * - reference resistors, divider
     - res_xhigh_po
     - rhigh
   * - clamp
     - nfet_05v0_nvt diode stack (see S3)
     - sg13_hv_nmos diode stack
   * - decoupling
     - cap_mim_m3_1
     - cap_cmim

Design rules from review
------------------------

The second review of the plan found four cases that no row of the specification would catch. The rules below are requirements that the design will meet. Each check is a row of the project's configuration on both kits, and it stands in signoff/pending until its part is built and the check passes.

S1. Loop compensation
~~~~~~~~~~~~~~~~~~~~~

The pass-gate pole and the output pole move with load and can both lie below the crossover frequency, so the loop can ring unless it is compensated. A compensation element is planned, for example a resistor in series with the vdd1 decoupling, and its value is set by the sizing code. The resistor adds its drop to the first droop of a load step, so its value must also meet the droop row.

The loop bench opens the loop at the sense port. It fails when the phase margin is below 45 degrees at any corner, at 1.5, 2.4 or 3.3 V input, and at 0 or 5 uA load.

S2. Start-up overvoltage
~~~~~~~~~~~~~~~~~~~~~~~~

Until the reference is up, the amplifier has no tail current and nothing pulls the pass gate to vin. On a fast input step the gate lags vin and the pass device can charge vdd1 above the rating of the ROM, which uses thin-oxide devices. The pass gate is therefore held at vin until the reference and the amplifier are biased.

A start-up run steps vin from 0 to 3.3 V in 1 us with no load and every node at 0 V, at every corner. It fails when the peak of vdd1 exceeds the thin-oxide rating of the ROM devices. The rating is the kit's nominal supply of those devices, 1.8 V for nfet_01v8 and pfet_01v8 on SKY130 and 1.2 V for sg13_lv_nmos and sg13_lv_pmos on SG13G2. The exact limit is taken from each kit's documentation when the bench is written.

S3. Clamp
~~~~~~~~~

The clamp's surge current and highest safe vin will be stated for each kit before the clamp is sized. A clamp bench at all corners checks that vin stays below the highest safe vin at the surge current, and it checks the clamp's leakage at 3.3 V input.

On SKY130 the plan names the native nfet_05v0_nvt, whose threshold is near 0 V. A native stack tall enough to leak little at 3.3 V may conduct little more above 3.3 V. Enhancement NMOS diodes (nfet_g5v0d10v5) are to be considered in its place, and the clamp bench settles the choice.

A first study of bare diode stacks on SKY130 (studies/clamp, ``make -C studies/clamp`` on 2026-12-22, each device w=10 l=4 um with its body on vss) bears the case out. The native stack leaks far more than the quiescent budget at 3.3 V even six devices high, and takes only 2.3 to 4.9 times as much at 5 V. The enhancement stack has the sharper knee, but four devices that leak little at 3.3 V and 85 C pass only 0.05 uA at 5 V at ss and -40 C. Neither stack alone clamps a surge of tens of microamps at every corner, so the clamp's topology stays open until the clamp bench is written.

.. list-table:: Stack current in uA at 3.3 V and 5 V input
   :header-rows: 1

   * - stack
     - tt, 27 C
     - ff, 85 C
     - ss, -40 C
   * - 3 native
     - 108, 248
     - 97, 210
     - 129, 321
   * - 6 native
     - 12.0, 36.0
     - 15.5, 36.7
     - 7.3, 35.7
   * - 3 nfet_g5v0d10v5
     - 0.57, 31.1
     - 2.08, 33.1
     - 0.041, 28.8
   * - 4 nfet_g5v0d10v5
     - 0.0021, 0.67
     - 0.022, 2.29
     - 0.00004, 0.052

S4. ROM read cycle
~~~~~~~~~~~~~~~~~~

The ROM is a load on vdd1. Its wordline drivers are gated by pre_n inside the ROM, so no wordline is driven while pre_n is low, whatever the wl inputs hold. Without the gating, each programmed cell on a selected row would fight its bitline precharge device and load vdd1 beyond its 5 uA.

The ROM's description states the read cycle. Precharge runs with pre_n low, evaluation follows with pre_n high on the selected wordline and column, and dout is read before the next precharge. The description gives the shortest precharge and the shortest and longest evaluation. The rom bench runs this cycle with wl held high through precharge, as a static decoder would drive it, and must read every bit correctly.
