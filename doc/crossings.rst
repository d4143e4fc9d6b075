Crossings and mismatch
======================

Signoff holds the block to the specification's table at seven corners, each a process with its own temperature, resistor and capacitor corner at 3.3 V. The specification's ranges allow more combinations than those seven, and the bias family's mismatch moves gm6 and so the second pole. So ``make crossings`` runs the block's op and ac benches on its extracted netlist at eleven further crossings, and the block's configuration runs 40 fixed-seed mismatch samples of both benches at ff_125 and ss_125 on every landing.

Crossings
---------

``tclsh scripts/crossings.tcl`` (``make crossings``) reads the extracted netlist of the block's last sign-off, composes each crossing from the kit's parameter files as signoff composes a corner, and runs each at an input common mode of 1.65 V and of half the supply. Beside the four binding figures it reports the tail's VDS and VDS minus VDSAT, the least over the two tail devices, read from the model's own vdsat. A tail out of saturation at any crossing is a miss even where the four rows pass. The tt_27 line at 3.3 V is the reference of the hand check below.

The figures are from ``tclsh scripts/crossings.tcl`` on commit cdf2c98, on the extracted netlist of ``signoff run signoff/miller_sky130.toml`` on the same commit.

.. list-table::
   :header-rows: 1

   * - crossing
     - VDD (V)
     - common mode (V)
     - gain (dB)
     - phase margin (deg)
     - UGB (kHz)
     - Iq (uA)
     - tail VDS (V)
     - VDS - VDSAT (V)
   * - tt, 27 C
     - 3.30
     - 1.65
     - 92.42
     - 74.31
     - 936.3
     - 3.733
     - 0.611
     - +0.434
   * - ss, -40 C, high R and C
     - 3.00
     - 1.50
     - 91.24
     - 63.76
     - 1739.1
     - 3.733
     - 0.348
     - +0.199
   * - ss, -40 C, high R and C
     - 3.00
     - 1.65
     - 91.45
     - 64.63
     - 1710.6
     - 3.720
     - 0.234
     - +0.084
   * - ss, -40 C, high R and C
     - 3.60
     - 1.65
     - 91.51
     - 60.98
     - 1851.5
     - 3.782
     - 0.702
     - +0.552
   * - ss, -40 C, high R and C
     - 3.60
     - 1.80
     - 91.77
     - 61.09
     - 1845.4
     - 3.778
     - 0.584
     - +0.434
   * - ff, 125 C, low R and C
     - 3.00
     - 1.50
     - 88.53
     - 61.26
     - 612.6
     - 3.741
     - 0.689
     - +0.477
   * - ff, 125 C, low R and C
     - 3.00
     - 1.65
     - 88.88
     - 61.33
     - 604.7
     - 3.730
     - 0.572
     - +0.360
   * - ff, 125 C, low R and C
     - 3.60
     - 1.65
     - 89.21
     - 61.16
     - 633.6
     - 3.770
     - 1.047
     - +0.835
   * - ff, 125 C, low R and C
     - 3.60
     - 1.80
     - 89.61
     - 61.18
     - 627.6
     - 3.761
     - 0.927
     - +0.716
   * - ss, 125 C, low R and C
     - 3.30
     - 1.65
     - 87.05
     - 61.32
     - 631.5
     - 3.775
     - 0.740
     - +0.523
   * - ff, -40 C, high R and C
     - 3.30
     - 1.65
     - 93.36
     - 63.43
     - 1741.0
     - 3.728
     - 0.532
     - +0.387
   * - ff, 125 C, high R and C
     - 3.30
     - 1.65
     - 89.11
     - 77.10
     - 645.2
     - 3.751
     - 0.808
     - +0.596
   * - sf, -40 C
     - 3.00
     - 1.50
     - 93.47
     - 72.55
     - 1382.7
     - 3.701
     - 0.317
     - +0.168
   * - sf, -40 C
     - 3.00
     - 1.65
     - 93.89
     - 73.80
     - 1335.3
     - 3.677
     - 0.203
     - +0.054
   * - sf, 125 C
     - 3.00
     - 1.50
     - 88.72
     - 70.04
     - 598.2
     - 3.728
     - 0.589
     - +0.373
   * - sf, 125 C
     - 3.00
     - 1.65
     - 89.04
     - 70.15
     - 588.4
     - 3.716
     - 0.474
     - +0.257
   * - fs, -40 C
     - 3.00
     - 1.50
     - 93.09
     - 71.75
     - 1434.1
     - 3.720
     - 0.446
     - +0.300
   * - fs, -40 C
     - 3.00
     - 1.65
     - 93.54
     - 72.34
     - 1407.5
     - 3.706
     - 0.331
     - +0.185
   * - fs, 125 C
     - 3.00
     - 1.50
     - 89.36
     - 70.23
     - 615.3
     - 3.745
     - 0.721
     - +0.508
   * - fs, 125 C
     - 3.00
     - 1.65
     - 89.73
     - 70.28
     - 606.2
     - 3.734
     - 0.604
     - +0.391

Every crossing meets every row, and the tail stays in saturation at every one. The worst figure of each row over the crossings:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst over the crossings
     - crossing
     - worst over the seven corners (sign-off)
   * - DC gain
     - at least 60 dB
     - 87.05 dB
     - ss, 125 C, low R and C, 3.3 V
     - 87.05 dB (ss_125)
   * - phase margin
     - at least 55 deg
     - 60.98 deg
     - ss, -40 C, 3.6 V, common mode 1.65 V
     - 61.22 deg (ff_125)
   * - UGB
     - at least 500 kHz
     - 588.4 kHz
     - sf, 125 C, 3.0 V, common mode 1.65 V
     - 616.3 kHz (tt_125)
   * - Iq
     - at most 8 uA
     - 3.782 uA
     - ss, -40 C, 3.6 V
     - 3.775 uA (ss_125)
   * - tail VDS - VDSAT
     - above 0 V
     - +0.054 V
     - sf, -40 C, 3.0 V, common mode 1.65 V
     -

The tightest place is the tail at low supply and cold with a slow pmos: at 3.0 V and a 1.65 V common mode the tail has 0.20 to 0.23 V of VDS (sf and ss at -40 C), 54 and 84 mV over its VDSAT. Half the supply as common mode, 1.5 V, gives it 0.11 V more. Phase margin is least at ss, -40 C and 3.6 V (60.98 degrees), 0.24 degrees under its worst corner in sign-off, and UGB is least at sf, 125 C and 3.0 V (588.4 kHz).

The tail's VDS is held to a hand figure at tt_27: the pair's |VGS| is 1.040 V there (``bin/gyre regions sky130 designs/miller_opamp/sky130.searched.sizes``), so the tail sits at 1.65 + 1.040 = 2.690 V and VDS is 0.610 V, against 0.611 V simulated. Its VDSAT, 0.611 - 0.434 = 0.177 V, lies near the model's VGS - VTH of the tail devices, +0.190 V in the same report.

Mismatch
--------

The block's configuration adds stretch rows of its own for gain, phase margin, UGB and Iq, each with 40 fixed-seed samples of the ac and op benches at ff_125 and ss_125 on the extracted netlist. One set is read as mean plus and minus three sigma (``statistic = "3sigma"``), the other as every sample, so each landing prints both. The figures are from ``signoff run signoff/miller_sky130.toml`` on commit cdf2c98.

.. list-table::
   :header-rows: 1

   * - row
     - ff_125, mean -/+ 3 sigma
     - ss_125, mean -/+ 3 sigma
     - least and greatest sample, both corners
   * - DC gain (dB)
     - 88.96 to 89.26
     - 86.92 to 87.18
     - 86.94 to 89.21
   * - phase margin (deg)
     - 58.35 to 63.99
     - 74.88 to 78.97
     - 59.12 to 78.32
   * - UGB (kHz)
     - 538.4 to 706.9
     - 535.1 to 794.4
     - 561.8 to 761.0
   * - Iq (uA)
     - 3.430 to 4.087
     - 3.459 to 4.106
     - 3.541 to 4.062

Phase margin at ff_125 spreads with a sigma of 0.94 degrees about a mean of 61.17, so mean minus three sigma is 58.35 degrees, inside the 55 degree limit but under the block's 10 % bar of 60.5; the least of the 40 samples is 59.12. UGB spreads most, because the bias family's mismatch moves the tail current and so gm1.

The spread of Iq is held to a hand figure by test ``mismatch_iq_spread_hand``. The bias family's mirrors copy MB's reference into MT and M7 by count, so with N = 7 copied units and a unit sigma of 12 mV um over the root of 2.9 x 4 um2 (3.52 mV), sigma(Iq) = Ibias gm/ID sigma_unit sqrt(N^2 + N) = 0.465 uA x 9.98 /V x 3.52 mV x 7.48 = 0.122 uA. The samples give 0.108 uA at ss_125 and 0.110 uA at ff_125.
