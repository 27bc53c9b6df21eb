* doubler_ctrl power estimate
* Conservative figure for 1.2 V and a 3.75 MHz ring clock, from the kit's
* typical Liberty (sg13g2_stdcell_typ_1p20V_25C), until the flow's own
* estimate replaces it.
* Flops: 18 (synthesised with yosys, all sg13g2_dfrbp_1 class).
* Clock pin, per flop and cycle: 0.012 pJ rise + 0.040 pJ fall, the largest
*   table entries at 0.1 ns slew over all states, rounded up to 0.055 pJ.
*   18 x 0.055 pJ = 0.99 pJ.
* Clock net: 18 x 3 fF of pins + 30 fF of wire, 84 fF x (1.2 V)^2 = 0.12 pJ.
* Flop outputs: about 2.6 toggles a cycle (1.6 in the modulo-5 count,
*   0.4 cmp_clk, 0.4 pull, 0.2 the rest) x 0.05 pJ = 0.13 pJ.
* Gates: about 45 two-input cells at low activity, 0.10 pJ.
* Output buffers and 20 fF loads: 0.8 toggles x 0.05 pJ = 0.04 pJ.
* Sum 1.38 pJ a cycle x 3.75 MHz = 5.18 uW.
* Leakage: 18 x 0.57 nW + 45 x 0.1 nW = 0.015 uW.
* Total 5.2 uW.
.param logic_power_w = 5.2e-6
