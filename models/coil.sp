* coil: centre-tapped 1 nH differential spiral, pi model (outside the drawn oscillator).
*
* Checked with a differential .ac drive (1 A across tp-tn, ct at AC ground), Z = v(tp,tn):
*   temp  L_diff (8 GHz)  Q = Im Z / Re Z (8 GHz)
*   -40 C   0.997 nH       13.0
*    27 C   0.997 nH       10.0
*   125 C   0.996 nH        7.5
* Q follows .temp through the series resistors' tc1 (the kit's metal TC1, 3.53e-3/K, tnom 27 C);
* the substrate branch (oxide C + substrate R) is temperature-free and costs about 0.7 of the
* 1/Q budget at 27 C.
*
* Ports: tp tn = coil ends (the oscillator's tank nodes), ct = centre tap (tied to vdd outside).
* Substrate returns to node 0 inside.

.subckt coil tp tn ct
* each half 0.327 nH, coupled k = 0.5 as the interleaved halves of a symmetric spiral: 0.98 nH
* differential (2 L (1 + k)), plus the oxide C lifts L_eff to 1.0 nH at 8 GHz; common mode (both
* ends against the centre tap) 0.08 nH. The core's 2f current pulses flow in common mode: uncoupled
* halves (0.25 nH) put ~0.15 V of 2f ripple on both drains, which flattened the gates' peaks and
* widened the pair's conduction by 20-25 deg.
L1    tp  nl1  0.327n
L2    tn  nl2  0.327n
K12   L1  L2  -0.5
* series loss: 2 x 2.31 ohm sets Q = 10 at 8 GHz, 27 C with the substrate branch below
R1    nl1 ct   2.31 tc1=3.53e-3
R2    nl2 ct   2.31 tc1=3.53e-3
* oxide capacitance under each end (about 15 fF for a 1 nH spiral on top metal)
Cox1  tp  ns1  15f
Cox2  tn  ns2  15f
* substrate spreading resistance under each end
Rsub1 ns1 0    300
Rsub2 ns2 0    300
.ends coil
