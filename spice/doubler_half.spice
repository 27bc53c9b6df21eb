* doubler_half: one stacked five-stage cell

.subckt doubler_half vin vout vctr vss clk sync_in0 sync_in1 sync_in2 sync_in3 sync_in4
+ sync_out0 sync_out1 sync_out2 sync_out3 sync_out4

* ring of latched delay cells, ring node 0 is the clock
xlower0 ring4 vctr clk sync_in0 bot0 ndrv0 pdrv0 vin vss lower_stage
xlower1 clk vctr ring1 sync_in1 bot1 ndrv1 pdrv1 vin vss lower_stage
xlower2 ring1 vctr ring2 sync_in2 bot2 ndrv2 pdrv2 vin vss lower_stage
xlower3 ring2 vctr ring3 sync_in3 bot3 ndrv3 pdrv3 vin vss lower_stage
xlower4 ring3 vctr ring4 sync_in4 bot4 ndrv4 pdrv4 vin vss lower_stage

* top-plate switches, clamp capacitors driven from the bottom plate
xupper0 top0 ndrv0 bot0 pdrv0 bot0 vin vout vss upper_stage
xupper1 top1 ndrv1 bot1 pdrv1 bot1 vin vout vss upper_stage
xupper2 top2 ndrv2 bot2 pdrv2 bot2 vin vout vss upper_stage
xupper3 top3 ndrv3 bot3 pdrv3 bot3 vin vout vss upper_stage
xupper4 top4 ndrv4 bot4 pdrv4 bot4 vin vout vss upper_stage

* flying capacitors, 6 pF each, top plate on the switch side
xfly0 top0 bot0 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly1 top1 bot1 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly2 top2 bot2 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly3 top3 bot3 cap_cmim w=63.2e-6 l=63.2e-6 m=1
xfly4 top4 bot4 cap_cmim w=63.2e-6 l=63.2e-6 m=1

* bottom-plate parasitic of each flying capacitor, Metal5 over substrate
xfly_bottom0 bot0 vss cparasitic C=40f
xfly_bottom1 bot1 vss cparasitic C=40f
xfly_bottom2 bot2 vss cparasitic C=40f
xfly_bottom3 bot3 vss cparasitic C=40f
xfly_bottom4 bot4 vss cparasitic C=40f

* synchronizer into the other half
* Each phase inverter starts its half-slot ramp with its own stage's latch, on ring node k-1, and kicks
* latch nodes k+1 and k+3 of the other half, whose ramps start at the kick and one slot after it
* in antiphase.
xphase0 ring4 vctr sync_out1 sync_out3 vin vss phase_inverter
xphase1 clk vctr sync_out2 sync_out4 vin vss phase_inverter
xphase2 ring1 vctr sync_out3 sync_out0 vin vss phase_inverter
xphase3 ring2 vctr sync_out4 sync_out1 vin vss phase_inverter
xphase4 ring3 vctr sync_out0 sync_out2 vin vss phase_inverter

* output decap, 20 pF in four 5 pF plates
xdecap0 vout vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdecap1 vout vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdecap2 vout vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdecap3 vout vss cap_cmim w=57.7e-6 l=57.7e-6 m=1

.ends doubler_half
