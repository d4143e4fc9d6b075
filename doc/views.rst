Views
=====

The block (``designs/miller_opamp/sky130.searched.sizes``) is handed over as four views beside its layout: an xschem symbol, a LEF abstract, a behavioural model in Verilog-A, and a datasheet (``doc/datasheet.md``, ``make datasheet-doc``). Each is held to the signed-off block in ``make test``, so a change to the block that leaves a view behind fails CI.

Symbol and LEF
--------------

``views/miller_opamp.sym`` is the symbol that every bench, every CACE template and the block's schematic use. xschem finds it through the library path that ``scripts/xschem-netlist`` sets. ``views/miller_opamp.lef`` is written by Magic's ``lef write`` from the layout's ``.mag`` files into ``build/lef/DESIGN/`` (``layout/lef.tcl``, made with every layout), and ``make lef`` copies the block's to ``views/`` and the hand-sized design's beside its schematic. Magic writes no date or path into it, so the same layout always gives the same file. Signoff's lef check judges the committed file, and its rebuilt check fails when it differs from the one just built. The hand-sized design's run names its own LEF (``-D lef=designs/miller_opamp/sky130/miller_opamp.lef``), so neither run compares a file with itself.

.. list-table::
   :header-rows: 1

   * - pin
     - symbol dir
     - LEF DIRECTION and USE
     - LEF layers
   * - vdd
     - inout
     - INOUT, POWER
     - nwell, li1, met1
   * - vss
     - inout
     - INOUT, GROUND
     - pwell, li1, met1
   * - inp
     - in
     - INPUT, SIGNAL
     - li1, met1, met2
   * - inn
     - in
     - INPUT, SIGNAL
     - li1, met1, met2
   * - out
     - out
     - OUTPUT, SIGNAL
     - li1, met1 to met4
   * - ibias
     - in
     - INPUT, SIGNAL
     - li1, met1, met2

The block's committed LEF is 146.89 by 70.43 um and the hand-sized design's 94.67 by 50.995 um, as signoff's lef check reads them in the CI run of commit 48bad55. Every other piece of li1 and met1 to met4 lies under OBS. The pin order and each pin's direction come from the topology (``designs/miller_opamp/topology.tcl``), from which the schematic writer and the layout generator both take them.

``scripts/view-pins.tcl SYMBOL NETLIST LEF`` reads the symbol's pins in the order that xschem netlists them (the file order of the pin records, or ascending ``sim_pinnumber`` where every pin has one), the ``.subckt`` line of the netlist and the LEF's PINs, and fails at the first pin that differs in name or in direction (``tests/views.test``). Its cases are patched copies of the committed views: a symbol with a pin dropped, with two pins exchanged, with no pins or with an unclosed attribute, a LEF with two pins exchanged, with out made an input, or with no pins, and a netlist with no ``.subckt`` line. Each must fail, and it does.

Behavioural model
-----------------

The block is handed over with a behavioural model in Verilog-A, ``views/miller_opamp.va``, for system simulations where the extracted netlist is too slow. It has the symbol's pins in the symbol's order (vdd, vss, inp, inn, out, ibias) and holds the block's figures at tt_27 and 3.3 V, so it does not follow corners, temperature or supply. The model is written by ``tclsh scripts/model.tcl write`` (``make model``) from the tt_27 rows of the block's signoff report, ``build/signoff/miller_sky130-sky130.searched/spec/values.csv``, and its first line names that run. It must be written again and committed whenever the block changes, and a test fails until it is (``model_committed_is_generated``).

The small-signal path is two poles and a zero::

    H(s) = A0 (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2)),   wz = wp2

    wp1 = wu / sqrt(A0^2 (1 + (wu/wz)^2) / (1 + (wu/wp2)^2) - 1)
    PM  = 180 - atan(wu/wp1) - atan(wu/wp2) - atan(wu/wz)   (degrees)

The first pole is an integrator, a transconductance gin = A0/R into R and C, whose current is limited to C times the slew rate of each edge by a tanh (rising for a positive input, falling for a negative one). The tanh has a slope of exactly one at the origin, so the limit does not move the small-signal fit, and with the block's figures the input stays linear for about 50 mV (SR/wu). The second pole and the zero follow as a filter of unit DC gain. The output is that level clamped at both ends by a hyperbola whose slope is one half exactly at the swing figure, so that the gain there is 6 dB under its mid-supply value, which is how the swing bench defines the swing. Past the figure the slope falls towards zero but never reaches it, so the swing bench's search still reads a gain beyond the end. The knee is 10 mV wide, which lowers the mid-supply gain by under 0.001 dB. The output drives through 1 ohm, and its current returns through vss.

The supply draws iq - iref from vdd to vss, and the ibias pin is a conductance from vdd that takes iref at vref, so with the bench's reference current the supply current is iq. A different reference current changes the supply current by the difference and nothing else. Each input has cin to vss. The offset adds to V(inp) - V(inn) and is zero unless set.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - unit
     - from
   * - gain_db
     - 92.41746
     - dB
     - report, dc_gain
   * - ugb
     - 936330
     - Hz
     - report, unity_gain_bandwidth
   * - fp2, fz
     - 6796918
     - Hz
     - solved so that the model's phase margin at its own UGB is the report's 74.3142 degrees
   * - (wp1 / 2 pi)
     - 22.42
     - Hz
     - computed in the model from gain_db, ugb, fp2 and fz so that the gain crosses 0 dB exactly at ugb
   * - slew_rise, slew_fall
     - 280846.7, 329632.3
     - V/s
     - report, slew_rise and slew_fall (the slew bench's own figures)
   * - swing_low, swing_high
     - 0.48896, 2.99389
     - V
     - report, swing_low and swing_high
   * - knee
     - 0.01
     - V
     - chosen
   * - rout
     - 1
     - ohm
     - chosen
   * - iq
     - 3.732759
     - uA
     - report, quiescent_current (the op bench's -i(vdd), with the reference current)
   * - iref
     - 0.465336
     - uA
     - the op bench's Ibias
   * - vref
     - 1.17
     - V
     - V(vdd) - V(ibias) at the block's operating point
   * - cin
     - 0.5067
     - pF
     - cgg of the pair's fingers on one input at the block's operating point
   * - offset
     - 0
     - V
     - a parameter for the user

The values are those of ``tclsh scripts/model.tcl write`` on the working tree after commit cc47785, from ``signoff run signoff/miller_sky130.toml --only lvs,pex,spec`` on the same tree (layout sha256 076eb9c4f0a3). vref and cin are not in the report, so the generator runs the op bench once at tt_27 on the report's extracted netlist and reads them there. cin is the larger of the two sides (0.5067 and 0.5057 pF), the gate capacitance of the 32 fingers of M1 or M2 as BSIM4 gives it at the operating point, with the pair in weak inversion. The generator refuses a report that lacks one of its eight rows at tt_27, holds one twice, or holds a value that is not a number or not in the row's unit.

Placing the zero
----------------

The zero is placed in the right half-plane at the second pole's frequency. The two then form an all-pass section, so the gain falls as the first pole alone and the pair only adds 2 atan(f/fp2) of lag. The block behaves like that near its UGB. Its own zero, 1/(2 pi Cc (Rz - 1/gm6)), lies at about 0.78 MHz (Cc 2.092 pF and gm6 43.6 uS from the op bench on the extracted netlist, Rz 120 kohm from the kit's xhigh_po of 0.35 by 16.29 um alone at tt, both run outside CI on the same tree), under the UGB and close to the output pole, which it largely cancels. The block's phase therefore stays within 4 degrees of -90 up to 500 kHz and then falls through -180 at 4.05 MHz, faster than one more pole could take it. A model that kept Rz's zero would need its second pole at 0.42 MHz and would lag the block by 13.5 degrees at 500 kHz, where the all-pass model lags it by 4.6 degrees (the block's ac bench with points added at these frequencies, run by our runner outside CI on the same tree). A left-half-plane zero also never lets the phase reach -180 degrees, so the ac bench's gain-margin measures would fail on the model. With the all-pass pair the bench runs on the model unchanged and reads 17.2 dB of gain margin at 6.80 MHz against the block's 15.4 dB at 4.05 MHz.

Compiling and loading
---------------------

``make build/osdi/miller_opamp.osdi`` compiles the model with OpenVAF (``openvaf views/miller_opamp.va -o build/osdi/miller_opamp.osdi``), and ngspice-45 loads the OSDI file with ``pre_osdi`` at the start of a control block (or in ``.spiceinit``). The model is instantiated by a subcircuit of the block's name, so a deck written for the block takes the model in place of the netlist. A follower stepped by 1 V, run from the repository's root with ``ngspice -b``, prints ``sr_rise_v_us = 2.808471e-01``::

    * The block's model as a follower, stepped by 1 V
    .subckt miller_opamp vdd vss inp inn out ibias
    Nmodel vdd vss inp inn out ibias miller_opamp_model
    .ends miller_opamp
    .model miller_opamp_model miller_opamp

    Xamp vdd 0 inp out out ibias miller_opamp
    Vdd vdd 0 3.3
    Ibias ibias 0 0.465336u
    Vin inp 0 pulse(1.15 2.15 2u 1n 1n 20u 40u)
    Cload out 0 5p

    .control
    pre_osdi build/osdi/miller_opamp.osdi
    tran 5n 42u
    meas tran rise_low when v(out)=1.35 rise=1
    meas tran rise_high when v(out)=1.95 rise=1
    let sr_rise_v_us = 0.6 / (rise_high - rise_low) / 1e6
    print sr_rise_v_us
    .endc
    .end

Any parameter can be set on the model line, for example ``.model miller_opamp_model miller_opamp offset=2m``.

The model against the block
---------------------------

``tclsh scripts/model.tcl compare`` (``make model-check``) compiles the model and runs the op, ac, slew and swing benches of ``build/benches/sky130.searched/`` at tt_27 twice, once on the extracted netlist of the block's last sign-off with the kit's files that signoff includes, and once with a ``miller_opamp`` subcircuit around the compiled model. It prints both figures with their difference and exits 1 if any figure misses its bar, or if a run fails or a figure is missing or unreadable. The figures below are from that command on the working tree after commit cc47785, on the report named above.

.. list-table::
   :header-rows: 1

   * - figure
     - block
     - model
     - difference
     - bar
   * - DC gain
     - 92.417 dB
     - 92.510 dB
     - +0.092 dB
     - 1 dB
   * - UGB
     - 936.33 kHz
     - 936.49 kHz
     - +0.02 %
     - 5 %
   * - phase margin
     - 74.314 deg
     - 74.310 deg
     - -0.004 deg
     - 3 deg
   * - Iq
     - 3.7328 uA
     - 3.7328 uA
     - 0.00 %
     - 2 %
   * - slew rate, rising
     - 0.28085 V/us
     - 0.28085 V/us
     - 0.00 %
     - 10 %
   * - slew rate, falling
     - 0.32963 V/us
     - 0.32959 V/us
     - -0.01 %
     - 10 %
   * - swing, low
     - 0.48896 V
     - 0.49003 V
     - +1.1 mV
     - 50 mV
   * - swing, high
     - 2.99389 V
     - 2.98997 V
     - -3.9 mV
     - 50 mV

The model reads 0.09 dB over the gain it was given because of the ac bench itself. At 10 mHz its 1 GH and 1 F loop still returns 1/(w^2 L C) = 2.5e-7 of the output to inn, in the sense that adds, which is 1.1 % of loop gain at 92 dB. The block's figure in the report already holds that 0.09 dB, and the model adds it again. The swing ends differ by the bench's 5 mV search step at most.

On the hand-sized design the same two commands (``write -design sky130 -out`` a file under ``runs/``, then ``compare -design sky130 -model`` that file, on the report of ``signoff run signoff/miller_sky130.toml -D design=sky130 --only lvs,pex,spec`` on the same tree) give a model within 0.09 dB, 0.03 %, 0.006 degrees, 0.00 %, 0.11 % and 3.2 mV of that design's netlist.

Planted cases
-------------

Three deliberate bugs, each a patch applied at test time to a copy of the model (``tests/cases/views/model_*.patch``), must fail the comparison (tests ``planted_model_slew_exchanged``, ``planted_model_ugb_doubled`` and ``planted_model_gain_low``). The misses below are from ``tclsh scripts/model.tcl compare -model`` on each patched copy, on the same tree and report.

.. list-table::
   :header-rows: 1

   * - bug
     - figure that misses
     - block
     - model
     - miss
   * - rising and falling slew limits exchanged
     - slew rate, rising
     - 0.28085 V/us
     - 0.32962 V/us
     - +17.4 % against 10 %
   * -
     - slew rate, falling
     - 0.32963 V/us
     - 0.28082 V/us
     - -14.8 % against 10 %
   * - UGB taken at twice the parameter
     - UGB
     - 936.33 kHz
     - 1872.9 kHz
     - +100.0 % against 5 %
   * -
     - phase margin
     - 74.314 deg
     - 59.188 deg
     - -15.1 deg against 3 deg
   * - gain taken 6 dB under the parameter
     - DC gain
     - 92.417 dB
     - 86.463 dB
     - -5.95 dB against 1 dB

The exchanged edges miss because the block's two edges lie 17 % apart, so a slew bar of 10 % on each edge cannot let one stand in for the other. Every other figure of each patched model stays within its bar, as in the table above.

Hand check of the slew bench
----------------------------

The slew bench's figures are checked by hand against the usual limits: falling, the pair steers the whole tail current into Cc, and rising, M7's current charges CL and Cc together. ``tclsh scripts/model.tcl write`` prints both from the op run it makes on the extracted netlist (the currents of MT's and M7's fingers, Cc of both squares, CL from the slew bench), on the same tree and report.

.. list-table::
   :header-rows: 1

   * - edge
     - hand formula
     - hand figure
     - bench
     - hand over bench
   * - falling
     - tail current over Cc, 0.9168 uA / 2.092 pF
     - 0.438 V/us
     - 0.3296 V/us
     - +32.9 %
   * - rising
     - M7's current over CL + Cc, 2.350 uA / 7.092 pF
     - 0.331 V/us
     - 0.2808 V/us
     - +18.0 %

Both formulas read high, so the model's slew parameters are the bench's own figures and the formulas stay a check of the bench.
