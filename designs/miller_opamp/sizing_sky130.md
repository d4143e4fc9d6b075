# Hand sizing of the SKY130 Miller amplifier

The SKY130 amplifier was sized by hand by gm/ID, for the design targets of the plan's budget table rather than the bare limits: 80 dB of gain, 60 degrees of phase margin at ff_125 with low C, 650 kHz at ss_125 with high C, 6 uA in total and 8 mV of offset (abs(mean) plus 3 sigma), all after extraction. The sizes themselves are in `sky130.sizes`. The numbers below are hand calculations unless a run is named. The corner figures of the finished design come from `signoff run` and are collected in "SKY130 Miller amplifier".

## Currents

Every PMOS current source is a copy of one unit, 2/4 um, so the mirror ratios are exact counts of units.

| branch | units | current |
|---|---|---|
| MB (reference diode, fed from ibias) | 1 | 0.5 uA |
| MT (tail) | 2 | 1.0 uA |
| M7 (second-stage load) | 8 | 4.0 uA |
| total from vdd | | 5.5 uA |

The unit sits 239 mV above the model's threshold at 0.5 uA, and 189 mV above threshold by the lookup of its current density in the unit table (`bin/gyre regions sky130`, which now decides by the lookup). That keeps the three mirrors in strong inversion at every corner.

## First stage and Cc

The unity-gain bandwidth is gm1/(2 pi Cc). The input pair is in weak inversion, so gm1 is close to ID1/(n VT) and falls with temperature. At ss_125 we take gm/ID of about 18 per volt for the pair (it reads 21 at tt_27), so gm1 is about 9 uS at 0.5 uA. With high C (12 % above nominal) the 650 kHz target allows Cc up to

    Cc = 9 uS / (2 pi x 650 kHz x 1.12) = 1.97 pF

We chose 1.5 pF, a 27.4 um square of cap_mim_m3_1 at 2 fF/um2, to leave room for the parasitics at the first-stage output.

The pair devices are 4 x 25/2 um each (W/L = 50, 200 um2). At 0.5 uA that puts them 112 mV below the model's threshold, counting the body effect of the well at vdd, and 124 mV below by the table lookup. The mirror M3/M4 is 2 x 1.5/10 um each (30 um2) at 176 mV above the model's threshold and 196 mV by the lookup. All four figures are from `bin/gyre regions sky130` at tt_27.

## Second stage and Rz

With both gm1 and gm6 in weak inversion, the ratio of the second pole to the unity-gain frequency is about (I6/I1)(Cc/CL) = 8 x 1.5/5 = 2.4, which gives about 67 degrees before Rz and the parasitics. Sign-off's ff corners use low C and low R, so this is where the margin is smallest. M6 is 132/1 um in 12 fingers, 111 mV below the model's threshold at 4 uA but only 67 mV below by the table lookup, so it is the one device short of the 100 mV margin (see "SKY130 Miller amplifier"). Its gm/ID is 18.4 per volt, so gm6 is about 74 uS at tt_27 (`bin/gyre regions sky130`).

Rz is a 0.35 x 10 um res_xhigh_po of 73.5 kOhm at tt_27 and 62.5 kOhm at ff_125 with low R (tests `passives_tt_27_hand` and `corner_ff_125_matches_signoff`), that is about 5.4/gm6 at tt_27 rather than the 2/gm6 of the first sketch. The zero then moves into the left half-plane at about 1/(2 pi Cc (Rz - 1/gm6)), near 1.8 MHz, and adds phase at the crossing. At ff_125, where gm6 Rz is smallest, it is still about 3.4 if gm/ID is scaled by 300/398 K from tt_27. A longer resistor would add more phase, but it also brings down the pole of Rz with the first-stage output capacitance, so we stopped at 10 um.

Halving Cc doubles the unity-gain frequency and moves the zero up by the same factor, so the margin drops well below 55 degrees. The planted fault cc_half relies on this.

## Offset

The matching coefficients of the kit are 12 mV um for pfet_g5v0d10v5 and 8.2 mV um for nfet_g5v0d10v5. Referred to the input:

| source | sigma of one device | factor | input-referred |
|---|---|---|---|
| pair, 200 um2 | 0.85 mV | 1 | 0.85 mV |
| mirror, 30 um2 | 1.50 mV | gm3/gm1 = 0.44 | 0.66 mV |

Both devices of each pair count, so sigma is sqrt(2) x sqrt(0.85^2 + 0.66^2) = 1.5 mV. The systematic term comes from M6 running at a lower gate voltage than M3 (weak against strong inversion), about 0.27 V divided by the first-stage gain, a few mV at ff_125. The 40-sample figure at every corner is in "SKY130 Miller amplifier".
