Reference
=========

The reference cell makes the bias current of the regulator and its reference voltage of 1.0 V. A self-biased current reference in weak inversion sets a PTAT current, and a voltage reference adds that current and the emitter-base voltage of a vertical PNP in one node. The cell is built on both kits with the same topology and ports, from thick-oxide transistors (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2), the high-resistance poly (res_xhigh_po, rhigh) and the PNP (pnp_05v5_W3p40L3p40, pnpMPA). It exists as a schematic, designs/reference/KIT/reference.sch, and has no layout yet.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - function
   * - vin
     - supply, 1.5 to 3.3 V
   * - vss
     - ground, also the PNP's collector and the resistors' substrate
   * - vref
     - reference voltage, about 1.0 V, for a gate only
   * - iref
     - copy of the reference current out of a cascoded PMOS mirror, into a node at 0.5 V or higher
   * - nbias
     - gate of the pair's unit NMOS, for NMOS mirrors of the reference current
   * - ncas
     - gate of the pair's NMOS cascodes, for cascoded NMOS mirrors

vref, nbias and ncas take gates only. In a review run, 1 pF on nbias stretched the start-up at ss_cold to 52 us, 1 pF on ncas to 94 to 99 us with vref peaking at 1.12 V, and 1 nA of dc load on any of the three moved vref by 6 to 9 mV. A user keeps the gate capacitance on nbias and ncas well under 1 pF, or the start-up rows must be run again with it.

Circuit
-------

The current reference is a unit NMOS (MNA, diode-connected) and Q = 8 units (MNB1 to MNB8) that share its gate, with the resistor R1 in their common source. A PMOS mirror forces equal currents into both sides, so the drop across R1 is the difference of two gate-source voltages at a current density ratio of 8. The eight units sit under NMOS cascodes (MNC1 to MNC8), whose gate ncas lies the drop of RC (0.3 V at 40 nA) above nbias, so the units' drains do not follow vin. The PMOS mirror has no stacked cascode, which the headroom at 1.5 V input cannot take. Each mirror device (MPA, MPB, MPI, MPO1, MPO2) has its own source resistor (RSA and the others, 0.1 V at 40 nA) and a cascode whose gate pc comes from a separate diode branch (MPBIAS with its own source resistor, fed by MNBIAS from nbias). This is the wide-swing cascode with separately biased gates that the plan allows. The source resistors make the mirror ratio depend on resistor matching more than on the threshold matching of the weakly inverted PMOS, which would otherwise dominate the mismatch of vref (finding V1 of the design review).

The voltage reference takes two copies of the reference current (MPO1 and MPO2) into vref. R4 runs from vref to ground and R5 from vref to the emitter of the PNP, whose base and collector are at ground. The node sums the copied current and the current V_EB / R5 in parallel resistors, so vref = R4 / (R4 + R5) (V_EB + 2 I R5). The PNP takes its own emitter current (vref - V_EB) / R5, about 45 nA on SKY130 and 53 nA on SG13G2 at tt.

The start-up works without a dc path. A MIM capacitor (CKICK, 6 by 6 um) holds node sb at ground while vin rises, so a weak PMOS (MKICK) lifts ncas, and with it nbias, the pair and the mirrors. Once the mirrors conduct, their gate pg falls and turns on MRELEASE, which charges sb to vin and turns MKICK off. An earlier start-up that also pulled pg to ground took vref to 1.35 V at 1.5 V input and 2.9 V at 3.3 V before it settled (V4). MRELEASE is weaker on SG13G2 (1/4 against 4/1), since there pg lags a fast input step by 0.9 V and a strong MRELEASE released the kick before the reference had started (V5).

The device sizes are written by the hand sizing into designs/reference/KIT.toml, and designs/reference/schematic.py writes the schematic from that table. Both are generated and committed, and ``make sizing`` writes them again.

.. list-table:: Devices (w and l in um)
   :header-rows: 1

   * - part
     - instances
     - SKY130
     - SG13G2
   * - pair unit
     - MNA, MNB1 to MNB8, MNBIAS
     - 20 / 4
     - 20 / 4, two fingers
   * - NMOS cascode
     - MNC1 to MNC8
     - 5 / 2
     - 5 / 2
   * - PMOS mirror
     - MPA, MPB, MPI, MPO1, MPO2
     - 16 / 6
     - 10 / 3
   * - PMOS mirror cascode
     - MPAC, MPBC, MPIC, MPOC1, MPOC2
     - 10 / 4
     - 10 / 4
   * - cascode bias diode
     - MPBIAS
     - 0.5 / 16
     - 0.3 / 10
   * - start-up
     - MKICK, MRELEASE
     - 0.5 / 8, 4 / 1
     - 0.5 / 8, 1 / 4

.. list-table:: Resistors
   :header-rows: 1

   * - resistor
     - SKY130, res_xhigh_po 0.35 um
     - SG13G2, rhigh 0.5 um
   * - R1
     - 1.987 Mohm, l = 269.5 um
     - 1.363 Mohm, l = 420.9 um
   * - R4
     - 29.68 Mohm, l = 4024 um
     - 38.84 Mohm, l = 11993 um
   * - R5
     - 8.66 Mohm, l = 1174 um
     - 6.25 Mohm, l = 1930 um
   * - RC
     - 7.5 Mohm, l = 1017 um
     - 7.5 Mohm, l = 2316 um
   * - RSA to RSO2, RSBIAS (six)
     - 2.5 Mohm, l = 339 um each
     - 2.5 Mohm, l = 772 um each

Sizing
------

sizing/reference.py sizes the reference from the device figures below. In weak inversion a MOS carries I = I_0 (W / L) exp((V_GS - V_th) / (n V_T)) (equation 17 of "Design of new power generating circuit for passive UHF RFID tag", section 2.3). The unit and the Q units at the same current then have gate-source voltages V_GS1 = n V_T ln(I L / (I_0 W)) + V_th and V_GSQ = n V_T ln(I L / (I_0 Q W)) + V_th (equations 18 and 19). The gate loop gives V_GS1 = V_GSQ + I R (equation 20), so I R = n V_T ln(Q) and

    I = n V_T ln(Q) / R,

which is equation 6 of "Design of UHF CMOS Front-ends for Near-field Communications" (section 4). Equation 21 of the first paper prints the same result without R. Here the Q units' sources sit at I R above their bodies, which raises their threshold. The pair voltage V_R = I R of the characterisation includes that, so the sizing takes n as the pair's effective factor, n = V_R / (V_T ln Q). It is 1.48 on SKY130 and 1.01 on SG13G2 at tt, against subthreshold slope factors of about 2.2 and 1.36 of a single diode.

R1 is V_R / I at the design current of 40 nA. The PTAT term of vref is 2 I R5 = 2 V_R R5 / R1, so the sheet resistance and its temperature coefficient cancel in it. The sizing chooses R5 / R1 so that V_EB + 2 V_R R5 / R1 is equal at -40 and 85 C at tt, with V_EB taken at the emitter current that R5 sets, and then R4 / (R4 + R5) so that vref is 1.0 V at 27 C. The PTAT share of vref is 0.54 on SKY130 and 0.43 on SG13G2. The resistor lengths follow from each kit's model equations: on SKY130 the sheet of 2000 ohm over an effective width that the narrow-line term reduces to 0.271 um, plus two heads, and on SG13G2 the sheet of 1360 ohm over w - 0.08 um (the subcircuit and the r3_cmc card each take 0.04 um) plus 160 ohm for each end. The tests hold both to ngspice at one length (737381 ohm for l = 100 um of res_xhigh_po_0p35, 324130 ohm for rhigh, 0.5 by 100 um).

ngspice applies no temperature coefficient to res_xhigh_po, although its card states tc1 = -2.47e-3, because the body is a behavioural resistor (V3). The sizing follows the simulation. Silicon that follows the card would carry about 17 % more current at 85 C than these runs show.

Headroom at 1.5 V
-----------------

At ss_cold and 1.5 V input on SKY130 the mirror's source resistors drop 78 mV and its devices 115 mV, the mirror gate pg sits at 0.282 V, the cascode sources nb at 0.200 V and the pair's sources at 0.062 V. The NMOS cascode then works with 82 mV across it, about four times V_T at -40 C, which is the narrowest margin of the cell. On SG13G2 pg sits at 0.675 V at the same point, and every device has room to spare. These node voltages come from the ref bench at ss_cold, 1.5 V, run on 2026-12-23.

Device figures
--------------

The study in studies/devices measures the device voltages that the sizing uses, at every process (tt, ss, ff) and temperature (-40, 27, 85 C), with the design's own sizes, and keeps them in studies/devices/KIT.csv. Each MOS device is diode-connected with its source and body at the rail. The pair voltage V_R is the common source voltage of the eight units under their cascodes, at the current of the unit. The PNP has its base and collector at ground. The tables give them at the five locked corners, in mV. On SG13G2 the PNP runs at the hbt corner that the locked corners pair with the process.

.. list-table:: SKY130, made by ``make -C studies/devices KIT=sky130 JOBS=4 table`` on 2026-12-23
   :header-rows: 1

   * - corner
     - nfet 20/4, 40 nA
     - pfet 16/6, 40 nA
     - pfet 0.5/16, 20 nA
     - V_R, 40 nA
     - pnp W3p40L3p40, 40 nA
   * - tt
     - 628.2
     - 956.2
     - 1111.2
     - 79.50
     - 595.3
   * - ss_hot
     - 537.8
     - 886.1
     - 1078.4
     - 91.74
     - 470.0
   * - ff_cold
     - 736.0
     - 1043.2
     - 1160.0
     - 62.70
     - 734.8
   * - ss_cold
     - 779.0
     - 1125.2
     - 1239.8
     - 62.61
     - 741.9
   * - ff_hot
     - 494.2
     - 803.6
     - 993.8
     - 91.92
     - 459.6

.. list-table:: SG13G2, made by ``make -C studies/devices KIT=sg13g2 JOBS=4 table`` on 2026-12-23
   :header-rows: 1

   * - corner
     - sg13_hv_nmos 20/4, 40 nA
     - sg13_hv_pmos 10/3, 40 nA
     - sg13_hv_pmos 0.3/10, 20 nA
     - V_R, 40 nA
     - pnpMPA 1 by 2 um, 40 nA
   * - tt
     - 459.0
     - 586.8
     - 822.4
     - 54.53
     - 652.9
   * - ss_hot
     - 418.5
     - 541.8
     - 834.0
     - 64.91
     - 542.1
   * - ff_cold
     - 495.7
     - 629.6
     - 806.0
     - 42.61
     - 778.5
   * - ss_cold
     - 586.9
     - 731.3
     - 913.6
     - 42.61
     - 777.5
   * - ff_hot
     - 330.0
     - 444.7
     - 728.5
     - 64.92
     - 539.8

A diode-connected thick-oxide NMOS moves about 26 mV from tt to ss or ff at 27 C on SKY130, less than the 35 mV of the plan, and about 45 mV on SG13G2. The SKY130 PNP has no corner of its own and moves with the MOS process by 3 to 6 mV. The SG13G2 PNP moves by at most 2.4 mV over the hbt corners and not with the MOS process. The skewed corners sf and fs were not run.

Results at the corners
----------------------

The regulator configurations signoff/ldo_KIT.toml hold the reference's own rows, judged on the schematic by ``signoff sim signoff/ldo_KIT.toml ref ref_startup --schematic``. The ref bench (benches/reference.sp) powers the cell up, holds 2.4 V, 1.5 V and the row's input for 300 us each, and reads vref, the current of iref into 1.0 V and the supply current less that current at the end of each. It is a transient because an operating point may land in the zero-current state, since the start-up has no dc path (V2). The ref_startup bench (benches/reference_startup.sp) steps vin from 0 V in 1 us with every node at 0 V, and gives the time until vref stays within 1 % of its final value and the highest vref on the way.

.. list-table:: Rows of the reference
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - ref_vref
     - ref.vref_v
     - 0.97 to 1.03 V, the 30 mV share of the vdd1 error
     - 1.5, 2.4, 3.3 V
   * - ref_line
     - ref.vref_line_pct
     - 1 % at most, 1.5 V against 2.4 V
     - every corner
   * - ref_current_line
     - ref.iref_line_pct
     - 1 % at most, 1.5 V against 2.4 V
     - every corner
   * - ref_iq
     - ref.iq_ua
     - 0.40 uA at most, the shares of the current and voltage references at ff_hot
     - 1.5, 2.4, 3.3 V
   * - ref_startup
     - ref_startup.startup_us
     - 50 us at most, the start-up stretch row's time
     - 1.5, 3.3 V
   * - ref_peak
     - ref_startup.vref_peak_v
     - 1.05 V at most
     - 1.5, 3.3 V
   * - ref_final
     - ref_startup.vref_final_v
     - 0.97 to 1.03 V, so that a reference that never starts cannot pass ref_startup
     - 1.5, 3.3 V
   * - ref_ramp
     - ref_ramp.ramp_start_us
     - 50 us at most after the end of a 10 ms ramp of the input, 0 where the reference is up before
     - 1.5, 3.3 V
   * - ref_vref_mismatch
     - ref.vref_v
     - 0.97 to 1.03 V in every one of 40 fixed-seed samples at tt
     - 1.5, 3.3 V

Every row is met on the schematic at every locked corner on both kits but one. ref_ramp is missed on SKY130 at ff_hot and 1.5 V, where the reference comes up 1114.5 us after the end of the ramp (``signoff sim signoff/ldo_sky130.toml ref_ramp --schematic``, 2026-12-23). On a slow ramp the mirror gate sits low from leakage at 85 C, MRELEASE charges the kick capacitor on the way up, and the kick never acts, so only leakage starts the reference. The row stands in signoff/pending. The figures below come from the runs of 2026-12-23 (SKY130 and SG13G2 with the sizes above, ``--at vdd=1.5,2.4,3.3`` for the start-up). vref is the lowest and highest over the three inputs, the current is at 2.4 V, iq is the highest over the inputs, the line shifts are of vref and of the current, and start-up and peak are the worst of 1.5 and 3.3 V.

.. list-table:: SKY130
   :header-rows: 1

   * - corner
     - vref (V)
     - iref (nA)
     - iq (uA)
     - line (%)
     - start-up (us)
     - peak (V)
   * - tt
     - 0.9997 to 1.0004
     - 40.0
     - 0.201
     - 0.044, 0.078
     - 30.2
     - 1.0004
   * - ss_hot
     - 0.9925 to 0.9933
     - 40.4
     - 0.203
     - 0.047, 0.071
     - 33.6
     - 0.9933
   * - ff_cold
     - 0.9864 to 0.9871
     - 36.9
     - 0.185
     - 0.044, 0.097
     - 32.2
     - 1.0242
   * - ss_cold
     - 0.9863 to 0.9875
     - 27.2
     - 0.137
     - 0.079, 0.176
     - 43.4
     - 1.0375
   * - ff_hot
     - 0.9963 to 0.9968
     - 55.1
     - 0.277
     - 0.034, 0.051
     - 24.7
     - 0.9968

.. list-table:: SG13G2
   :header-rows: 1

   * - corner
     - vref (V)
     - iref (nA)
     - iq (uA)
     - line (%)
     - start-up (us)
     - peak (V)
   * - tt
     - 1.0000 to 1.0005
     - 40.0
     - 0.202
     - 0.001, 0.003
     - 26.6
     - 1.0005
   * - ss_hot
     - 0.9934 to 0.9939
     - 43.7
     - 0.220
     - 0.003, 0.006
     - 26.5
     - 0.9939
   * - ff_cold
     - 1.0067 to 1.0073
     - 35.7
     - 0.181
     - 0.001, 0.004
     - 26.8
     - 1.0073
   * - ss_cold
     - 0.9940 to 0.9943
     - 21.2
     - 0.107
     - 0.001, 0.004
     - 45.6
     - 0.9944
   * - ff_hot
     - 1.0097 to 1.0103
     - 73.4
     - 0.371
     - 0.004, 0.006
     - 15.8
     - 1.0103

The bench ref_ramp (benches/reference_ramp.sp) ramps vin from 0 V in 10 ms and gives the time after the end of the ramp until vref stays within 0.97 to 1.03 V.

At ss_cold the reference current and voltage at 1.5 V lie within 0.18 % and 0.08 % of their values at 2.4 V on SKY130, and within 0.004 % and 0.001 % on SG13G2, against the 1 % asked. The cell draws at most 0.277 uA on SKY130 and 0.371 uA on SG13G2, at ff_hot and 3.3 V, against 0.40 uA. The SG13G2 figure leaves 7 % of margin.

Crossings
---------

studies/reference runs both benches once, outside CI, at the crossings of the plan and at the locked corners through its own model headers: ss with low and ff with high resistors at -40 and 85 C, tt with high and low resistors, and on SG13G2 every MOS corner against every hbt corner, with typical and opposite resistors. The ref bench runs at 1.5, 2.4 and 3.3 V and the start-up at 1.5 and 3.3 V, so the slow-cold and fast-hot crossings at 1.5 V input are among them. The results are in studies/reference/KIT.csv, made by ``make -C studies/reference KIT=KIT JOBS=4`` on 2026-12-23 (65 runs on SKY130, 155 on SG13G2). A test runs ``signoff sim`` at the locked corners and holds the study's rows to it within 0.1 mV.

.. list-table:: Worst cases over the crossings and the locked corners
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - lowest vref
     - 0.9856 V, ss_cold with low resistors, 1.5 V
     - 0.9914 V, ff_hot with wcs resistors and bcs hbt, 1.5 V
   * - highest vref
     - 1.0004 V, tt, 3.3 V
     - 1.0124 V, ss_hot with bcs resistors and wcs hbt, 3.3 V
   * - worst distance from 1.0 V
     - 14.4 mV
     - 12.4 mV
   * - worst line shift, vref and current
     - 0.081 %, 0.180 %, ss_cold with low resistors
     - 0.004 %, 0.006 %, hot corners
   * - highest iq, at 3.3 V
     - 0.277 uA, ff_hot
     - 0.371 uA, ff_hot
   * - slowest start-up
     - 43.4 us, ss_cold, 3.3 V
     - 45.7 us, ss_cold, 1.5 V
   * - highest vref on the way up
     - 1.047 V, ss_cold with low resistors, 3.3 V
     - 1.012 V, ss_hot with bcs resistors and wcs hbt, 3.3 V

No crossing misses a target. The closest is the start-up peak on SKY130, 3 mV under the 1.05 V of ref_peak. On SG13G2 the resistor corner moves vref by about 18 mV at a fixed MOS and hbt corner, because it moves the PNP's emitter current by 1.67 times and V_EB with it, so the worst crossings there are hot corners with the resistors at an extreme.

Hand figures against the simulation
-----------------------------------

The hand sizing predicts vref and the reference current at each corner from the device table. At tt the schematic agrees within 0.1 mV and 0.1 % on both kits. At the other corners vref agrees within 4.4 mV on SKY130 and 0.8 mV on SG13G2, and the current within 1 %.

.. list-table:: vref (V) and current (nA) at 2.4 V, hand sizing against the schematic runs above
   :header-rows: 1

   * - corner
     - SKY130 hand
     - SKY130 schematic
     - SG13G2 hand
     - SG13G2 schematic
   * - tt
     - 1.0000, 40.0
     - 1.0001, 40.0
     - 1.0000, 40.0
     - 1.0000, 40.0
   * - ss_hot
     - 0.9891, 40.1
     - 0.9929, 40.4
     - 0.9935, 43.7
     - 0.9934, 43.7
   * - ff_cold
     - 0.9903, 37.1
     - 0.9868, 36.9
     - 1.0068, 35.8
     - 1.0067, 35.7
   * - ss_cold
     - 0.9908, 27.4
     - 0.9871, 27.2
     - 0.9948, 21.3
     - 0.9940, 21.2
   * - ff_hot
     - 0.9922, 54.6
     - 0.9966, 55.1
     - 1.0089, 73.4
     - 1.0097, 73.4

Mismatch
--------

Forty fixed-seed mismatch samples at tt (``signoff sim signoff/ldo_KIT.toml ref --schematic --corner tt --samples 40 --at vdd=1.5,3.3``, 2026-12-23) give a vref sigma of 10.3 mV on SKY130 (0.973 to 1.022 V) and 7.1 mV on SG13G2 (0.986 to 1.013 V), and a current sigma of 0.65 nA and 0.61 nA. The plan budgets 5 mV of the vdd1 error for PNP and resistor mismatch in the reference and nothing for its transistors, which dominate. On SKY130 three sigma of the reference alone is 31 mV, above the 30 mV of the vdd1_3sigma stretch row, before the amplifier's offset is added. Larger mirror devices lower the sigma but slow the start-up at ss_cold past 50 us, so this is where the area stops (V1). vdd1_mismatch and vdd1_3sigma stand in signoff/pending with these figures.

What is open
------------

- The reference has no layout. Its drc, lvs and pex items and its rows stand in signoff/pending for both kits.
- The start-up rests on one capacitive kick. Besides the 10 ms ramp of ref_ramp, a review run found SKY130 still off 300 us after ramps of 70 to 300 ms at the cold corners (leakage started it 27 to 147 ms later), and still off 800 us after a brown-out from 3.3 V to 0 V and back to 1.5 V at ss_cold. SG13G2 started on ramps of 1 ms to 1 s, except one run that ngspice stopped in the PNP model (20 ms at ss_cold with bcs resistors). A start-up that holds the reference up without a kick needs a current that does not come from the reference, and none is designed yet.
- vref follows fast input steps for a few microseconds, since nothing filters it. In a review run a step from 1.5 to 3.3 V in 1 us lifted vref to 1.43 V on SKY130 and 1.14 V on SG13G2, and the step back dipped it to 0.63 V and 0.85 V. The regulator's line-step and PSRR benches will judge what reaches vdd1.
- Mismatch was run at tt only, as the locked mismatch rows ask. At ss_cold and 1.5 V a review run of 40 samples gave 0.961 to 1.006 V on SKY130, below 0.97 V.
- The figures above marked as from a review run come from decks that the review ran on copies of the schematics outside the tree, on 2026-12-23. Those decks are not kept, so the figures cannot be made again from the tree.
- The SG13G2 reference current spreads from 0.53 times its tt value at ss_cold to 1.84 times at ff_hot, wider than the 1.6 times that the plan's quiescent budget assumes for the branches fed by the reference.
- The regulator configurations are not run in CI yet, because the regulator, ROM and tile they also hold are not built, and their reference rows are judged by ``signoff sim`` only. In CI, tests/test_crossings.py runs ``signoff sim`` at the locked corners and fails when the study's committed figures no longer match the schematic, and it holds the committed crossings to the reference's rows. A change to the schematic therefore fails CI until the study is run again, but the rows at the locked corners gate CI only through that comparison.
- The mismatch of vref is above the plan's budget on both kits (see Mismatch).
- The ref bench holds iref at 1.0 V. A run with 0.5 V there at ff_cold and ff_hot, 3.3 V, moved the current by less than 0.01 %. Lower voltages were not run.
