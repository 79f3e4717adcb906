Regulator
=========

The regulator (cell ldo) makes vdd1 = 1.0 V from vin, the clamped rectifier output of the tag, and takes vdd2 = 0.5 V from a resistor divider on vdd1. It works from 1.5 to 3.3 V input, with 0 to 5 uA load on vdd1 and from -40 to 85 C. The circuit follows the regulator of "Design of new power generating circuit for passive UHF RFID tag" (section 2.3) and the reference of "Design of UHF CMOS Front-ends for Near-field Communications" (section 4). On SKY130 it exists as a schematic with its input clamp, sized by sizing/regulator.py and sizing/clamp.py and judged on the schematic at the five locked corners. Its layout and the SG13G2 regulator are not built yet.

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
   * - clamp
     - supply of the input clamp, joined to vin in the tile
   * - vss
     - ground

Circuit
-------

A PMOS pass device from vin to vdd1 is driven by a two-stage error amplifier. The first stage is an NMOS pair with a PMOS mirror load tied to vin. Its tail mirrors the reference's unit current (40 nA at tt) from the reference's nbias. The pair compares vdd1 itself, brought in on the sense port, with the reference voltage, because at 1.5 V input and ss_cold the pair works only for a common mode near 1.0 V. The sense port is joined to vdd1 in the tile and in every bench except the loop bench, which opens the loop there.

The second stage is a current-mode gate driver. A PMOS from vin, driven by the first stage's output x, feeds an NMOS diode that mirrors four times into the pass gate g. The pass gate carries a PMOS diode to vin, and the pass device is 30 copies of that diode's size, so the load current is 120 times the driver's current. Because every device of the driver runs at a fixed fraction of the load current, the gate node's pole moves with the load as the unity-gain frequency does, and the gate node stays tied to vin through its diode. The pass device's gate-source voltage then stays nearly constant when vin moves, and the vdd1 decoupling divides what couples through it. This is how the PSRR at 1 MHz is met with a loop bandwidth far below 1 MHz.

The whole MIM bank sits on vdd1 (review case A2), so the output pole is dominant at every load. The phase lead is taken in the amplifier: a lag network of 4 Mohm and twenty 30 by 30 um MIM units (about 36 pF) from x to vin puts a zero near 1 kHz, below the unity-gain frequency at no load. Above the zero the first stage's gain is its transconductance times 4 Mohm. The network returns to vin, so x follows vin at high frequency as the gate does.

The reference voltage passes a low-pass filter of 10 Mohm and one MIM unit (about 1.8 pF, 9 kHz) before the pair. The reference's own vref carries a part of the input ripple (from -4.5 dB at ss_cold and 1.5 V to -16.6 dB at ff_hot and 3.3 V at 100 kHz, by ``make -C studies/regulator table`` on 2026-12-23), which the loop would pass to vdd1 within its bandwidth.

A subthreshold self-biased current reference biases the amplifier and makes the voltage reference. It has its own page in this manual. Until it runs, the amplifier has no tail current and nothing holds the pass gate to vin, so a hold PMOS ties the pass gate to vin on a start from 0 V while the reference's current output iref is low (section S2 gives its limit). A 100 Mohm resistor pulls iref to vss, and once the reference runs its output current lifts iref to near vin and releases the hold (review case S2).

The divider is two 4 Mohm res_xhigh_po strips, so vdd2 is half of vdd1 and the divider draws 0.125 uA at tt. vdd1 is decoupled by sixty 50 by 50 um cap_mim_m3_1 units (267.6 pF at the low-capacitance corner) and vdd2 by four 30 by 30 um units. The input clamp is a cell of its own between the clamp port and vss, and shares the reference's vref and nbias (section Input clamp).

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

The quiescent current is budgeted branch by branch at each corner at 3.3 V and no load. The reference's branches follow its own sizing. The tail and the hold take the reference's unit current, except that the hold resistor limits its branch to vin over its resistance where that is less. The gate driver takes 1.25/30 of the pass current, the divider vdd1 over its resistance at the corner's sheet, and the input clamp its own figure from sizing/clamp.py (section Input clamp).

.. list-table:: Quiescent budget at 3.3 V and no load, in uA (``python3 -m sizing.regulator sky130`` on 2026-12-23)
   :header-rows: 1

   * - corner
     - references
     - tail
     - driver
     - hold
     - divider
     - clamp
     - total
   * - tt
     - 0.200
     - 0.040
     - 0.005
     - 0.033
     - 0.125
     - 0.109
     - 0.512
   * - ff_hot
     - 0.273
     - 0.055
     - 0.006
     - 0.039
     - 0.147
     - 0.133
     - 0.653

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

Input clamp
-----------

The input clamp (cell clamp) limits vin when the rectifier delivers more current than the regulator and its load take. It is a shunt regulator: a divider of its supply is compared with the reference's vref, and the comparator drives an NMOS shunt from the supply to vss. Below the trip point the shunt's gate sits at vss, so the clamp draws only its divider and comparator currents, which count in the quiescent current. The clamp is placed in the regulator between the clamp port and vss (review case A1).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - function
   * - vin
     - supply, the regulator's clamp port, which the tile joins to vin
   * - vss
     - ground
   * - vref
     - the reference's voltage, unfiltered, on a gate only
   * - nbias
     - the reference's NMOS bias, on a gate only

The divider RT over RB puts vin / 4.2 on the tap. The comparator has a PMOS input pair, because its output must reach vss to hold the shunt off: its NMOS mirror load pulls the output to vss while the tap is below vref. Its tail is a PMOS mirrored from a diode, which an NMOS on nbias feeds with a quarter of the reference's unit current. The output drives the gate of the shunt MS directly. A 30 by 30 um MIM from the gate to the supply is a Miller capacitor across the shunt, which splits the poles of the loop formed by the comparator, the shunt and the input node. Without it the forced input oscillated by 2 to 4 V peak to peak in scratch runs of the first sizes. The capacitor also couples a fast rise of vin straight into the gate, so the shunt answers an edge before the comparator slews. RG, 100 Mohm from the gate to vss, discharges that kick while the reference is not yet running, because until then the comparator has no tail current and nothing else would pull the gate down.

.. list-table:: Clamp devices, from designs/clamp/sky130.toml
   :header-rows: 1

   * - part
     - device
     - size
   * - divider RT, RB
     - res_xhigh_po
     - 32 and 10 Mohm (4338 and 1356 um at 0.35 um)
   * - bias MB, diode MD
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5/4 um each
   * - tail MT
     - pfet_g5v0d10v5
     - 10/4 um
   * - pair MA, MR
     - pfet_g5v0d10v5, bodies on the supply
     - 10/4 um
   * - load NA, NB
     - nfet_g5v0d10v5
     - 5/4 um
   * - shunt MS
     - nfet_g5v0d10v5
     - 20/0.5 um
   * - Miller capacitor CM
     - cap_mim_m3_1
     - 30 by 30 um
   * - gate resistor RG
     - res_xhigh_po
     - 100 Mohm (13.6 mm)

``python3 -m sizing.clamp sky130 --table designs/clamp/sky130.toml`` writes the table, and designs/clamp/schematic.py writes designs/clamp/sky130/clamp.sch and its symbol, which the regulator's schematic places (``make sizing`` runs both). ``make`` netlists the clamp alone into build/clamp/sky130/clamp.spice for its study.

Sizing
~~~~~~

The trip point is put at 4.2 V, near the middle between the top of the operating range, 3.3 V, and the 5.0 V rating of the thick-oxide devices, which leaves room for the reference's spread and the shunt's overdrive. The divider's bottom is 42 Mohm times vref / 4.2 at tt. Its total sets the divider's share of the current: 3.3 V over 42 Mohm at the low-resistance sheet is 0.092 uA. The comparator's bias and tail take three quarters of the reference's unit current. The sizing refuses a trip point outside 3.3 to 5.0 V or below vref, and a resistance, input or reference current that is not above zero.

.. list-table:: Clamp current at 3.3 V by hand, in uA (``python3 -m sizing.clamp sky130`` on 2026-12-23)
   :header-rows: 1

   * - corner
     - divider
     - bias
     - tail
     - total
   * - tt
     - 0.079
     - 0.010
     - 0.020
     - 0.109
   * - ss_hot
     - 0.068
     - 0.010
     - 0.020
     - 0.098
   * - ff_cold
     - 0.092
     - 0.009
     - 0.019
     - 0.120
   * - ss_cold
     - 0.068
     - 0.007
     - 0.014
     - 0.089
   * - ff_hot
     - 0.092
     - 0.014
     - 0.027
     - 0.133

The shunt was first 10/1 um. At ss_cold the comparator's output swing is limited to about its tail current times RG, 1.4 V, and over 40 samples at ss_cold vin at 100 uA reached 4.909 V (the study below, first run). A 40/1 shunt brought that to 4.59 V. A review run then stepped 100 uA into an input already running at 3.3 V and found peaks above 5.0 V at every corner with the 10/1 shunt, a 20 by 20 um Miller capacitor and 1 nF of storage, and 5.17 V at ss_cold with 3.3 nF (review finding E1), because the kick through the Miller capacitor is shared with the gate's own capacitance and RG's. With 40/1 the peak at ss_cold and 3.3 to 10 nF was still 5.008 V. A 20/0.5 shunt (the same ratio with a quarter of the gate) and the 30 by 30 um capacitor bring it to 4.77 V (the study below), and move the clamp current at 3.3 V and ff_hot by less than 1 nA. Tying the pair's bodies to their common source changed the peak by less than 10 mV and was not kept. The 40/1 figures and the body trial come from scratch runs on 2026-12-23 whose decks are not kept in the tree.

The native device
~~~~~~~~~~~~~~~~~

The request names nfet_05v0_nvt for the clamp. It serves in none of the clamp's places, and the clamp is built of enhancement devices. A native stack leaks far beyond the quiescent budget at 3.3 V, and its current grows only 2.3 to 4.9 times to 5 V (the stack study below). As the shunt, a native device with its gate held at vss still conducts, and as the comparator's load it never turns off, so the comparator cannot lift the shunt's gate. The study ran both in the clamp at the five corners (``make -C studies/clamp clamp`` on 2026-12-23, studies/clamp/clamp_sky130.csv). The native shunt is 40/1 um there, because the kit models the native device from l = 0.9 um.

.. list-table:: The native device in the clamp, clamp current at 3.3 V in uA and vin at 100 uA in V
   :header-rows: 1

   * - corner
     - native shunt, current
     - native shunt, vin
     - native load, current
     - native load, vin
   * - tt
     - 0.645
     - 4.263
     - 0.106
     - 4.566
   * - ss_hot
     - 1.875
     - 4.233
     - 0.096
     - not reached by 6 V (6.46 V forced)
   * - ff_cold
     - 0.171
     - 4.209
     - 0.118
     - 4.395
   * - ss_cold
     - 0.092
     - 4.245
     - 0.086
     - 4.484
   * - ff_hot
     - 6.238
     - 4.216
     - 0.133
     - not reached by 6 V (7.25 V forced)

The plan's other use of the native device, a cascode of the shunt, was not tried, because it has nothing to mend: the enhancement shunt takes the whole input range on its drain, and its off-state current at 3.3 V is of the order of 1 nA (changing the shunt from 10/1 to 20/0.5 moved the clamp current at ff_hot from 0.1318 to 0.1327 uA, in the sign-off runs of 2026-12-23 before and after the change).

A first study of bare diode stacks (``make -C studies/clamp`` on 2026-12-22, each device w=10 l=4 um with its body on vss) shows why no stack meets both rows. The enhancement stack has the sharper knee, but four devices that leak little at 3.3 V and 85 C pass only 0.05 uA at 5 V at ss and -40 C.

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

Bench
~~~~~

benches/clamp.sp runs three copies of the regulator in one transient, with no load on vdd1.

- forced: a current source ramps from 0 to 100 uA over 1 ms into vin with 100 pF of rectifier storage, the clamp port joined to vin. vin_surge_v is vin at 2.99 ms.
- stepped: vin is held at {vdd} through a switch until 3 ms, when the switch opens and 100 uA steps in with a 1 us edge into 100 pF. vin_step_peak_v is the highest vin after the step.
- fed: vin is stepped to {vdd} and held, and the clamp port is fed through its own 0 V source. leakage_ua is that source's current at 2.9 ms. vin then ramps to 5.0 V by 8 ms. trip_v is vin where the shunt's gate rises through 0.1 V, and onset_v vin where the clamp current reaches 0.2 uA, both taken from 3 ms on, past the kick of the power-up edge.

The rows run at 3.3 V input, where the fed and stepped copies start, at every locked corner. clamp_surge and clamp_peak hold vin to 5.0 V. That is the rating of the g5v0d10v5 devices: the SkyWater SKY130 PDK documentation, section Device Details, subsection "5.0V/10.5V NMOS FET", names the device for 5.0 V on its gate and 10.5 V on its drain (its models are valid to 5.5 V gate-source), and the regulator and the clamp are built of these devices. clamp_leakage holds the clamp's current at 3.3 V to its 0.2 uA share of the quiescent current. The clamp port exists for this row: on an extracted netlist a device current cannot be read, and a meter inside the cell would be an ideal element in a signed-off block.

Results
~~~~~~~

.. list-table:: The clamp bench at the locked corners (``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic)
   :header-rows: 1

   * - corner
     - vin at 100 uA
     - peak after the step
     - current at 3.3 V
     - trip_v
     - vin at 0.2 uA
   * - tt
     - 4.389 V
     - 4.404 V
     - 0.1058 uA
     - 4.211 V
     - 4.334 V
   * - ss_hot
     - 4.360 V
     - 4.390 V
     - 0.0959 uA
     - 4.177 V
     - 4.294 V
   * - ff_cold
     - 4.353 V
     - 4.376 V
     - 0.1176 uA
     - 4.158 V
     - 4.298 V
   * - ss_cold
     - 4.423 V
     - 4.485 V
     - 0.0855 uA
     - 4.165 V
     - 4.371 V
   * - ff_hot
     - 4.338 V
     - 4.344 V
     - 0.1327 uA
     - 4.189 V
     - 4.247 V

Every row is met, with 0.51 V to spare on clamp_peak at ss_cold and 0.067 uA on clamp_leakage at ff_hot. The iq row, with the clamp in place, is met at every corner, input and load (see the results on the schematic below).

The crossings ran once outside CI, with the same bench on the regulator and with the clamp and reference alone (``make -C studies/clamp clamp JOBS=6`` on 2026-12-23). Each is met.

.. list-table:: The clamp bench at the crossings, the regulator whole
   :header-rows: 1

   * - crossing
     - vin at 100 uA
     - peak after the step
     - current at the held input
     - vin at 0.2 uA
   * - ss_cold, low resistors
     - 4.426 V
     - 4.488 V
     - 0.1156 uA
     - 4.338 V
   * - ff_cold, high resistors
     - 4.352 V
     - 4.370 V
     - 0.0870 uA
     - 4.328 V
   * - ss_hot, low resistors
     - 4.374 V
     - 4.404 V
     - 0.1298 uA
     - 4.279 V
   * - ff_hot, high resistors
     - 4.325 V
     - 4.328 V
     - 0.0982 uA
     - 4.260 V
   * - tt, high resistors
     - 4.388 V
     - 4.400 V
     - 0.0920 uA
     - 4.346 V
   * - tt, low resistors
     - 4.390 V
     - 4.409 V
     - 0.1244 uA
     - 4.319 V
   * - ff_hot, held at 1.5 V
     - 4.338 V
     - 4.338 V
     - 0.0795 uA
     - 4.261 V

Held at 1.5 V, fast and hot, the clamp draws 0.080 uA, and its trip moves by 2 mV. The crossings ss_cold with high resistors and ff_hot with low ones are the locked corners themselves.

Over 40 fixed-seed mismatch samples of the clamp and reference at each locked corner, fed from a source and ramped slowly, the trip window stays inside 3.3 to 5.0 V. The spread of the trip is set by the reference: its vref sigma of 8.5 mV times the divider's 4.2 is 36 mV, and the samples' trip_v has a sigma of 34 to 36 mV.

.. list-table:: Trip window over 40 samples of the clamp and reference (``make -C studies/clamp clamp`` on 2026-12-23)
   :header-rows: 1

   * - corner
     - vin at 0.2 uA
     - vin at 100 uA
     - highest current at 3.3 V
   * - tt
     - 4.266 to 4.419 V
     - 4.366 to 4.526 V
     - 0.108 uA
   * - ss_hot
     - 4.229 to 4.386 V
     - 4.351 to 4.514 V
     - 0.098 uA
   * - ff_cold
     - 4.225 to 4.376 V
     - 4.311 to 4.473 V
     - 0.120 uA
   * - ss_cold
     - 4.289 to 4.447 V
     - 4.394 to 4.568 V
     - 0.088 uA
   * - ff_hot
     - 4.188 to 4.341 V
     - 4.309 to 4.470 V
     - 0.136 uA

After a 100 uA step into an input running at 3.3 V, the clamp and reference alone peak at 4.34 to 4.50 V with 100 pF of storage, and at 4.63 to 4.77 V with 10 nF, the highest at ss_cold (same study). Larger storage slows the edge, so the Miller capacitor passes less of it and the comparator must slew the gate.

Second source
~~~~~~~~~~~~~

sizing/second_source.py holds the bench's trip_v at tt against the hand trip vref (R_T + R_B) / R_B, from the divider in the device table and the reference's hand vref at tt, within 2 %. A divider built the other way round gives 1.31 V, and a halved bottom 7.4 V. The bench's trip_v includes the comparator's offset at 1 nA of output current into RG, about 4 mV at the tap and so 15 mV at vin.

Limits of the clamp
~~~~~~~~~~~~~~~~~~~

- The clamp port must be joined to vin in the tile. Left open, the clamp does nothing, and a forced input rose to 86 V in a review run. The tile's own check of that joint comes with the tile.
- The Miller capacitor's kick slows the power-up from a weak source. Through 100 kohm from 3.6 V with 100 pF of storage, vin took 99 us to reach 3.0 V at tt and 144 us at ss_cold, against about 20 us without the clamp, and the reference at ss_cold started 42 us after vin reached 1.5 V instead of 29 us. No case latched low. These come from the review's runs with the first sizes, whose decks are not kept in the tree.
- The comparator's gate on vref carries input ripple into vref. The review measured vref ripple over vin ripple at 1 MHz rise from 0.064 to 0.233 at tt and 3.3 V. The regulator's vref filter takes it out: the lowest PSRR at 100 kHz was 29.4 dB at ss_cold, 3.3 V and 5 uA with the clamp, against 29.2 dB without it.

Benches
-------

benches/dc.sp powers the regulator up from 0 V in 1 us, applies the load after 1 ms, and reads vdd1, vdd2 and the input current less the load current at 5.99 ms. It runs a transient rather than an operating point, because the reference's start-up has no dc path. benches/ac.sp puts 1 V of ac on the input and prints the PSRR at 100 kHz and 1 MHz. benches/loop.sp opens the loop at the sense port by a voltage injected in series between vdd1 and sense, and prints the phase margin and the unity-gain frequency of T = -v(vdd1) / v(sense). The pair's gate loads sense, so the series injection reads T whole. Both small-signal benches find their operating point by a 6 ms transient from power-up (ngspice's optran), since a plain Newton start landed at tt, 2.4 V and 5 uA on a false state with vdd1 at 3.03 V in a scratch run on 2026-12-23. The sign-off command notes that fallback. At tt, 2.4 V and 5 uA the ac bench's vdd1 at its operating point was 1.0005 V (``signoff sim signoff/ldo_sky130.toml ac --schematic --corner tt`` on 2026-12-23) and the dc bench's 1.00045 V in the sign-off run below. All three benches join the clamp port to vin, and serve both kits. benches/clamp.sp is described with the clamp.

Results on the schematic
------------------------

The tables below are from the ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic with the clamp in place (413 s of eight cores), at the five corners, at 1.5, 2.4 and 3.3 V input and at 0 and 5 uA load. Every row is met. The mismatch rows held over 40 fixed-seed samples at tt (vdd1 0.9829 to 1.0229 V, vdd2 0.4913 to 0.5110 V, with the reference's spread inside).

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
     - 0.450
     - 0.674
     - 0.486
     - 0.683
     - 0.521
     - 0.701
   * - ss_hot
     - 0.428
     - 0.648
     - 0.460
     - 0.655
     - 0.490
     - 0.671
   * - ff_cold
     - 0.459
     - 0.688
     - 0.501
     - 0.699
     - 0.541
     - 0.720
   * - ss_cold
     - 0.337
     - 0.567
     - 0.369
     - 0.570
     - 0.398
     - 0.581
   * - ff_hot
     - 0.585
     - 0.803
     - 0.628
     - 0.820
     - 0.669
     - 0.846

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
     - 31.0
     - 51.8
     - 31.0
     - 51.9
     - 31.1
   * - ss_hot
     - 55.0
     - 30.6
     - 55.5
     - 30.6
     - 55.7
     - 30.5
   * - ff_cold
     - 47.0
     - 31.3
     - 47.4
     - 31.3
     - 47.4
     - 32.3
   * - ss_cold
     - 51.4
     - 29.5
     - 51.9
     - 30.0
     - 52.1
     - 29.4
   * - ff_hot
     - 50.4
     - 30.8
     - 50.9
     - 31.2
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
     - 37.0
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
     - 33.9
     - 63.2
     - 35.0
     - 63.6
     - 35.5
   * - ss_cold
     - 64.6
     - 34.3
     - 65.6
     - 36.0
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

.. list-table:: Sizing code against the benches (``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 on the schematic with the clamp in place (413 s of eight cores))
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
     - 31.0 dB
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
     - 0.653 uA
     - 0.669 uA
     - 10 %
     - met
   * - clamp trip point
     - tt, 3.3 V
     - 4.200 V
     - 4.211 V
     - 2 %
     - met

The hand PSRR at 100 kHz is not met. A scratch copy of the bench on 2026-12-23, with vref replaced by an ideal source and the loop opened by reading vdd1 (1 + T) from a second ac run with the series injection, put the direct path at 0.035 of the input at 100 kHz. There the amplifier output missed vin by 0.039 and the mirror node by 0.025, where the model has 0.005 and 0.0095, and adding 100 fF from the mirror node, x or the pass gate to vin moved vdd1 by at most 1.5 dB. The model's lag of the mirror node is the part that falls short, and the miss stands in signoff/pending until the model is mended.

The stretch row vdd1_3sigma, the standard deviation of vdd1 over 40 samples at most 10 mV, is judged by the command itself and has no second source. The ``signoff run signoff/ldo_sky130.toml`` of 2026-12-23 with the clamp in place gave 8.28 mV at worst (tt, 1.5 V, no load), and the run before the clamp was added gave 7.47 mV. The nominal vdd1 moved by less than 0.1 mV at every point, and the cause of the wider spread was not traced. A stretch row gates nothing, so a later miss of this row shows in the command's printout but does not fail CI.

Open items
----------

The layout is not drawn, so every row holds only on the schematic, the clamp's among them. The transients (droop, start-up, dropout and the start-up peak) have no benches yet, and the review of the two-stage amplifier found on a scratch copy that start-up and brown-out recovery take hundreds of microseconds at every corner (C1) and that a load step from zero load droops 143 to 203 mV on 0 to 4 uA and takes vdd1 to 0.694 V on 0 to 5 uA at ss_cold (C2). Both stand in the design review table and in signoff/pending until the benches of the transients cover them.

Design rules from review
------------------------

The second review of the plan found four cases that no row of the specification would catch. Each check is a row of the project's configuration on both kits, and it stands in signoff/pending until its part is built and the check passes.

S1. Loop compensation
~~~~~~~~~~~~~~~~~~~~~

The pass-gate pole and the output pole move with load and can both lie below the crossover frequency, so the loop can ring unless it is compensated. The compensation is the lag network at the amplifier output with the whole bank on vdd1 and the gate driver's pole following the load (see Circuit). The loop bench opens the loop at the sense port and fails when the phase margin is below 45 degrees at any corner, at 1.5, 2.4 or 3.3 V input and at 0 or 5 uA load. On the schematic the margin is 51.4 degrees at least, at ff_hot, 3.3 V and no load.

S2. Start-up overvoltage
~~~~~~~~~~~~~~~~~~~~~~~~

Until the reference is up, the amplifier has no tail current and nothing pulls the pass gate to vin. On a fast input step the gate lags vin and the pass device can charge vdd1 above the rating of the ROM, which uses thin-oxide devices. The pass gate is therefore held at vin until the reference and the amplifier are biased. This holds for a start with every node at 0 V. After a brown-out in which a stiff source pulls vin to 0 V for a few microseconds and returns it to 3.3 V in 1 us, the gate driver overpowers the hold and vdd1 rises above 1.8 V, so such an input fails this rule (review case C5). With no load only the divider then brings vdd1 back, over milliseconds.

A start-up run steps vin from 0 to 3.3 V in 1 us with no load and every node at 0 V, at every corner. It fails when the peak of vdd1 exceeds the thin-oxide rating of the ROM devices. The rating is the kit's nominal supply of those devices, 1.8 V for nfet_01v8 and pfet_01v8 on SKY130 and 1.2 V for sg13_lv_nmos and sg13_lv_pmos on SG13G2. The exact limit is taken from each kit's documentation when the bench is written.

S3. Clamp
~~~~~~~~~

A clamp that never conducts would meet every row that keeps vin at or below 3.3 V, so the clamp has rows of its own. On SKY130 the surge is 100 uA and the highest safe vin 5.0 V, the rating of the g5v0d10v5 devices. The rows clamp_surge (settled vin at 100 uA), clamp_peak (highest vin after 100 uA steps into a running input) and clamp_leakage (the clamp's current at 3.3 V) run at every corner, and the section Input clamp gives the circuit, the figures and the study of native and enhancement stacks that settled its topology. The SG13G2 clamp is not built yet.

S4. ROM read cycle
~~~~~~~~~~~~~~~~~~

The ROM is a load on vdd1. Its wordline drivers are gated by pre_n inside the ROM, so no wordline is driven while pre_n is low, whatever the wl inputs hold. Without the gating, each programmed cell on a selected row would fight its bitline precharge device and load vdd1 beyond its 5 uA.

The ROM's description states the read cycle. Precharge runs with pre_n low, evaluation follows with pre_n high on the selected wordline and column, and dout is read before the next precharge. The description gives the shortest precharge and the shortest and longest evaluation. The rom bench runs this cycle with wl held high through precharge, as a static decoder would drive it, and must read every bit correctly.
