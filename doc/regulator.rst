Regulator
=========

The regulator (cell ldo) makes vdd1 = 1.0 V from vin, the clamped rectifier output of the tag, and takes vdd2 = 0.5 V from a resistor divider on vdd1. It works from 1.5 to 3.3 V input, with 0 to 5 uA load on vdd1 and from -40 to 85 C. The circuit follows the regulator of "Design of new power generating circuit for passive UHF RFID tag" (section 2.3) and the reference of "Design of UHF CMOS Front-ends for Near-field Communications" (section 4). On SKY130 it exists as a schematic, sized by sizing/regulator.py and judged on the schematic at the five locked corners. Its layout, its clamp and the SG13G2 regulator are not built yet.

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

Circuit
-------

A PMOS pass device from vin to vdd1 is driven by a two-stage error amplifier. The first stage is an NMOS pair with a PMOS mirror load tied to vin. Its tail mirrors the reference's unit current (40 nA at tt) from the reference's nbias. The pair compares vdd1 itself, brought in on the sense port, with the reference voltage, because at 1.5 V input and ss_cold the pair works only for a common mode near 1.0 V. The sense port is joined to vdd1 in the tile and in every bench except the loop bench, which opens the loop there.

The second stage is a current-mode gate driver. A PMOS from vin, driven by the first stage's output x, feeds an NMOS diode that mirrors four times into the pass gate g. The pass gate carries a PMOS diode to vin, and the pass device is 30 copies of that diode's size, so the load current is 120 times the driver's current. Because every device of the driver runs at a fixed fraction of the load current, the gate node's pole moves with the load as the unity-gain frequency does, and the gate node stays tied to vin through its diode. The pass device's gate-source voltage then stays nearly constant when vin moves, and the vdd1 decoupling divides what couples through it. This is how the PSRR at 1 MHz is met with a loop bandwidth far below 1 MHz.

The whole MIM bank sits on vdd1 (review case A2), so the output pole is dominant at every load. The phase lead is taken in the amplifier: a lag network of 4 Mohm and twenty 30 by 30 um MIM units (about 36 pF) from x to vin puts a zero near 1 kHz, below the unity-gain frequency at no load. Above the zero the first stage's gain is its transconductance times 4 Mohm. The network returns to vin, so x follows vin at high frequency as the gate does.

The reference voltage passes a low-pass filter of 10 Mohm and one MIM unit (about 1.8 pF, 9 kHz) before the pair. The reference's own vref carries a part of the input ripple (from -4.5 dB at ss_cold and 1.5 V to -16.6 dB at ff_hot and 3.3 V at 100 kHz, by ``make -C studies/regulator table`` on 2026-12-23), which the loop would pass to vdd1 within its bandwidth.

A subthreshold self-biased current reference biases the amplifier and makes the voltage reference. It has its own page in this manual. Until it runs, the amplifier has no tail current and nothing holds the pass gate to vin, so a hold PMOS ties the pass gate to vin while the reference's current output iref is low. A 100 Mohm resistor pulls iref to vss, and once the reference runs its output current lifts iref to near vin and releases the hold (review case S2).

The divider is two 4 Mohm res_xhigh_po strips, so vdd2 is half of vdd1 and the divider draws 0.125 uA at tt. vdd1 is decoupled by sixty 50 by 50 um cap_mim_m3_1 units (267.6 pF at the low-capacitance corner) and vdd2 by four 30 by 30 um units. The clamp between vin and vss, a divider of vin and a comparator against the voltage reference driving an enhancement shunt (review case A1), follows in its own work, and its 0.2 uA share of the quiescent current stays free until then.

.. list-table:: SKY130 devices, from designs/ldo/sky130.toml
   :header-rows: 1

   * - part
     - device
     - size
     - count
   * - amplifier tail
     - nfet_g5v0d10v5
     - 20/4 um
     - 1
   * - input pair
     - nfet_g5v0d10v5
     - 10/4 um
     - 2
   * - load mirror
     - pfet_g5v0d10v5
     - 10/8 um
     - 2
   * - lag network
     - res_xhigh_po, cap_mim_m3_1
     - 4 Mohm (542 um at 0.35 um), 30 by 30 um units
     - 1, 20
   * - vref filter
     - res_xhigh_po, cap_mim_m3_1
     - 10 Mohm (1356 um), 30 by 30 um unit
     - 1, 1
   * - gate driver
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 10/2 um, 4/2 um diode and 4/2 um sinks
     - 1, 1 and 4
   * - gate diode
     - pfet_g5v0d10v5
     - 10/1 um
     - 1
   * - pass device
     - pfet_g5v0d10v5
     - 10/1 um
     - 30
   * - hold
     - pfet_g5v0d10v5, res_xhigh_po
     - 0.42/2 um, 100 Mohm (13.6 mm)
     - 1, 1
   * - divider
     - res_xhigh_po
     - 4 Mohm each
     - 2
   * - vdd1 decoupling
     - cap_mim_m3_1
     - 50 by 50 um
     - 60
   * - vdd2 decoupling
     - cap_mim_m3_1
     - 30 by 30 um
     - 4

The schematic designs/ldo/sky130/ldo.sch is written by designs/ldo/schematic.py from the table, and places the reference through designs/reference/sky130/reference.sym, which the same script writes. ``make`` netlists it with the kit's xschemrc into build/ldo/sky130/ldo.spice, with the reference's subcircuit inside. Each repeated device is drawn as its own instance.

.. list-table:: The same parts on SG13G2 (not built yet)
   :header-rows: 1
   :widths: 40 60

   * - part
     - SG13G2 device
   * - pass device, amplifier, gate driver, current reference
     - sg13_hv_pmos, sg13_hv_nmos
   * - PNP of the voltage reference
     - pnpMPA
   * - reference resistors, divider, lag and filter resistors
     - rhigh
   * - clamp
     - sg13_hv_nmos shunt and diode stack where it serves
   * - decoupling, lag and filter capacitors
     - cap_cmim

Sizing
------

``python3 -m sizing.regulator sky130 --table designs/ldo/sky130.toml`` writes the device table and prints the hand figures (``make sizing`` runs it with the reference's sizing). It reads the device characterisation of studies/devices, the reference's sizing, and the reference's supply rejection from studies/regulator. It refuses a resistance, capacitance or current that is not above zero, a divider ratio outside 0 to 1, a kit without figures and a device figure missing for a corner, each with an error that names the input.

The divider ratio is vdd2 / vdd1 = 0.5 with 8 Mohm in all. The decoupling is computed as the kit's model computes a MIM unit, sw_cap_mim_ca (w + dw)(l + dw), at the low-capacitance corner (1.78 fF/um2, dw = 0.055 um).

The quiescent current is budgeted branch by branch at each corner at 3.3 V and no load. The reference's branches follow its own sizing. The tail and the hold take the reference's unit current, except that the hold resistor limits its branch to vin over its resistance where that is less. The gate driver takes 1.25/30 of the pass current, and the divider vdd1 over its resistance at the corner's sheet.

.. list-table:: Quiescent budget at 3.3 V and no load, in uA (``python3 -m sizing.regulator sky130`` on 2026-12-23)
   :header-rows: 1

   * - corner
     - references
     - tail
     - driver
     - hold
     - divider
     - total
   * - tt
     - 0.200
     - 0.040
     - 0.005
     - 0.033
     - 0.125
     - 0.403
   * - ff_hot
     - 0.273
     - 0.055
     - 0.006
     - 0.039
     - 0.147
     - 0.520

The loop is modelled as T = gm1 Z_x G_d Z_o. gm1 is the pair's transconductance at half the tail current, Z_x the first stage's output resistance in parallel with the lag network and the capacitance at x, G_d the driver's transconductance gm_pass = I_pass gm/I_D with the gate-node and sink poles, and Z_o the divider and the pass device's output resistance in parallel with the decoupling. The sense input also passes the load mirror, whose pole halves its share. Each gm/I_D is read from the slope of the characterised diodes at the same current per square, and held below the characterised range, where the devices are in weak inversion. The gate capacitance in weak inversion, the early voltages, and the overlap and drain-junction capacitances per um of width are figures of operating points of the schematic at tt, 2.4 V and 5 uA. Well above the lag zero the unity-gain frequency is gm1 R_c gm_pass / (2 pi C_o), about 72 kHz at tt and 5 uA. The margin is read from the modelled T by a swept phase.

The supply path adds three direct paths, each a node that should follow vin and loses part of it to its capacitance to vss: the amplifier output x through the lag network, the mirror node through the mirror's diode (which pushes x back towards vin) and the pass gate through its diode. What each loses drives gm_pass into Z_o. The reference's own ripple, through the vref filter, reaches vdd1 through the loop's forward gain, and the loop divides the sum.

.. list-table:: Loop by the sizing code (``python3 -m sizing.regulator sky130`` on 2026-12-23)
   :header-rows: 1

   * - point
     - unity gain
     - phase margin
     - PSRR 100 kHz
     - PSRR 1 MHz
   * - tt, 2.4 V, 5 uA
     - 70.4 kHz
     - 76.3 deg
     - 47.5 dB
     - 39.9 dB
   * - ff_hot, 3.3 V, no load
     - 2.39 kHz
     - 54.1 deg
     - 42.3 dB
     - 56.1 dB
   * - ss_cold, 1.5 V, 5 uA
     - 77.1 kHz
     - 75.1 deg
     - 33.6 dB
     - 39.8 dB

Benches
-------

benches/dc.sp powers the regulator up from 0 V in 1 us, applies the load after 1 ms, and reads vdd1, vdd2 and the input current less the load current at 5.99 ms. It runs a transient rather than an operating point, because the reference's start-up has no dc path. benches/ac.sp puts 1 V of ac on the input and prints the PSRR at 100 kHz and 1 MHz. benches/loop.sp opens the loop at the sense port by a voltage injected in series between vdd1 and sense, and prints the phase margin and the unity-gain frequency of T = -v(vdd1) / v(sense). The pair's gate loads sense, so the series injection reads T whole. Both small-signal benches find their operating point by a 6 ms transient from power-up (ngspice's optran), since a plain Newton start landed at tt, 2.4 V and 5 uA on a false state with vdd1 at 3.03 V in a scratch run on 2026-12-23. The sign-off command notes that fallback. At tt, 2.4 V and 5 uA the ac bench's vdd1 at its operating point was 1.0005 V (``signoff sim signoff/ldo_sky130.toml ac --schematic --corner tt`` on 2026-12-23) and the dc bench's 1.00045 V in the sign-off run below. All three benches serve both kits.

Results on the schematic
------------------------

The tables below are from the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic (310 s of eight cores), at the five corners, at 1.5, 2.4 and 3.3 V input and at 0 and 5 uA load. Every row is met. The mismatch rows held over 40 fixed-seed samples at tt (vdd1 0.9821 to 1.0178 V, vdd2 0.4912 to 0.5097 V, with the reference's spread inside).

.. list-table:: vdd1 in V
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 1.0014
     - 1.0001
     - 1.0014
     - 1.0005
     - 1.0017
     - 1.0008
   * - ss_hot
     - 0.9946
     - 0.9930
     - 0.9945
     - 0.9934
     - 0.9949
     - 0.9937
   * - ff_cold
     - 0.9876
     - 0.9867
     - 0.9878
     - 0.9871
     - 0.9881
     - 0.9874
   * - ss_cold
     - 0.9877
     - 0.9865
     - 0.9881
     - 0.9873
     - 0.9885
     - 0.9877
   * - ff_hot
     - 0.9982
     - 0.9969
     - 0.9982
     - 0.9971
     - 0.9984
     - 0.9974

.. list-table:: vdd2 in V
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 0.5008
     - 0.5001
     - 0.5008
     - 0.5003
     - 0.5009
     - 0.5005
   * - ss_hot
     - 0.4974
     - 0.4966
     - 0.4973
     - 0.4967
     - 0.4975
     - 0.4969
   * - ff_cold
     - 0.4939
     - 0.4934
     - 0.4940
     - 0.4936
     - 0.4941
     - 0.4938
   * - ss_cold
     - 0.4939
     - 0.4933
     - 0.4941
     - 0.4937
     - 0.4943
     - 0.4939
   * - ff_hot
     - 0.4992
     - 0.4985
     - 0.4991
     - 0.4986
     - 0.4993
     - 0.4988

.. list-table:: quiescent current in uA
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 0.389
     - 0.613
     - 0.403
     - 0.599
     - 0.415
     - 0.595
   * - ss_hot
     - 0.371
     - 0.591
     - 0.383
     - 0.579
     - 0.394
     - 0.575
   * - ff_cold
     - 0.395
     - 0.623
     - 0.410
     - 0.607
     - 0.424
     - 0.602
   * - ss_cold
     - 0.291
     - 0.521
     - 0.303
     - 0.503
     - 0.313
     - 0.495
   * - ff_hot
     - 0.506
     - 0.723
     - 0.522
     - 0.714
     - 0.536
     - 0.713

.. list-table:: PSRR at 100 kHz in dB
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 51.3
     - 30.9
     - 51.8
     - 30.8
     - 51.9
     - 31.0
   * - ss_hot
     - 55.0
     - 30.3
     - 55.5
     - 30.4
     - 55.7
     - 30.3
   * - ff_cold
     - 46.9
     - 32.3
     - 47.3
     - 31.8
     - 47.4
     - 32.4
   * - ss_cold
     - 51.4
     - 29.3
     - 51.9
     - 29.7
     - 52.0
     - 29.2
   * - ff_hot
     - 50.4
     - 31.1
     - 50.9
     - 31.3
     - 51.0
     - 31.3

.. list-table:: PSRR at 1 MHz in dB
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 64.0
     - 36.9
     - 65.0
     - 38.2
     - 65.6
     - 38.8
   * - ss_hot
     - 65.1
     - 39.9
     - 66.2
     - 41.2
     - 66.9
     - 41.8
   * - ff_cold
     - 62.4
     - 33.8
     - 63.2
     - 35.0
     - 63.6
     - 35.5
   * - ss_cold
     - 64.6
     - 34.3
     - 65.6
     - 35.9
     - 66.2
     - 36.5
   * - ff_hot
     - 63.2
     - 38.5
     - 64.2
     - 39.6
     - 64.8
     - 40.1

.. list-table:: phase margin in degrees
   :header-rows: 1

   * - corner
     - 1.5 V, 0
     - 1.5 V, 5 uA
     - 2.4 V, 0
     - 2.4 V, 5 uA
     - 3.3 V, 0
     - 3.3 V, 5 uA
   * - tt
     - 58.4
     - 68.1
     - 57.1
     - 67.2
     - 56.2
     - 66.6
   * - ss_hot
     - 56.1
     - 70.1
     - 55.1
     - 69.3
     - 54.4
     - 68.8
   * - ff_cold
     - 60.6
     - 66.2
     - 59.2
     - 65.4
     - 58.0
     - 64.6
   * - ss_cold
     - 62.8
     - 66.7
     - 61.8
     - 66.5
     - 60.9
     - 65.9
   * - ff_hot
     - 53.8
     - 68.7
     - 52.4
     - 67.6
     - 51.4
     - 66.9


Second sources
--------------

sizing/second_source.py runs after every sign-off run (``make second-source``, part of ``make test``) and holds the sizing code to the run's figures. It fails on a missing or unreadable run, and on a miss that is not listed. A miss is listed in signoff/pending by the words "second source missed" and the check's name in the pending row of the specification row that the figure belongs to, since the command takes no other key of the configuration there.

.. list-table:: Sizing code against the benches (``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic (310 s of eight cores))
   :header-rows: 1

   * - figure
     - point
     - hand
     - bench
     - tolerance
     - verdict
   * - PSRR at 100 kHz
     - tt, 2.4 V, 5 uA
     - 47.5 dB
     - 30.85 dB
     - 3 dB
     - missed
   * - PSRR at 1 MHz
     - tt, 2.4 V, 5 uA
     - 39.9 dB
     - 38.2 dB
     - 3 dB
     - met
   * - unity-gain frequency
     - tt, 2.4 V, 5 uA
     - 70.4 kHz
     - 73.0 kHz
     - 20 %
     - met
   * - divider ratio, vdd2 / vdd1
     - tt, 2.4 V, no load
     - 0.5
     - 0.50007
     - 1 %
     - met
   * - iq
     - ff_hot, 3.3 V, no load
     - 0.520 uA
     - 0.5365 uA
     - 10 %
     - met

The hand PSRR at 100 kHz is not met. A scratch copy of the bench on 2026-12-23, with vref replaced by an ideal source and the loop opened by reading vdd1 (1 + T) from a second ac run with the series injection, put the direct path at 0.035 of the input at 100 kHz. There the amplifier output missed vin by 0.039 and the mirror node by 0.025, where the model has 0.005 and 0.0095, and adding 100 fF from the mirror node, x or the pass gate to vin moved vdd1 by at most 1.5 dB. The model's lag of the mirror node is the part that falls short, and the miss stands in signoff/pending until the model is mended.

The script also stands in for the stretch row vdd1_3sigma. The command takes its 3sigma statistic as the two bounds mean less and plus three sigma and holds them to the row's 0.03 V, which no regulator meets, so the row stands in signoff/pending as a tool row. Three standard deviations of the 40 samples of vdd1_mismatch were 22.4 mV at worst (tt, 1.5 V, no load), within 0.03 V.

Open items
----------

The layout is not drawn, so every row holds only on the schematic. The clamp is not built, so iq is judged without it. The transients (droop, start-up, dropout and the start-up peak) have no benches yet, and the review of the two-stage amplifier found on a scratch copy that start-up and brown-out recovery take hundreds of microseconds at every corner (C1) and that a load step from zero load droops 143 to 203 mV (C2). Both stand in the design review table and in signoff/pending until the benches of the transients cover them.

Design rules from review
------------------------

The second review of the plan found four cases that no row of the specification would catch. Each check is a row of the project's configuration on both kits, and it stands in signoff/pending until its part is built and the check passes.

S1. Loop compensation
~~~~~~~~~~~~~~~~~~~~~

The pass-gate pole and the output pole move with load and can both lie below the crossover frequency, so the loop can ring unless it is compensated. The compensation is the lag network at the amplifier output with the whole bank on vdd1 and the gate driver's pole following the load (see Circuit). The loop bench opens the loop at the sense port and fails when the phase margin is below 45 degrees at any corner, at 1.5, 2.4 or 3.3 V input and at 0 or 5 uA load. On the schematic the margin is 51.4 degrees at least, at ff_hot, 3.3 V and no load.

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
