* A two-device inverter in the layout of the kit's extracted cells: devices, then one parasitic
* subcircuit a net, holding a resistor mesh and capacitors.
.subckt PM_TOY%Y vss 5 7 9 2
c1 5 vss 0.25f $X=0.1 $Y=0.2
c2 8 vss 0.5f
r1 5 8 2.5 $w=1e-08 $l=2e-08
r2 8 7 1e-05
r3 7 5 3.0
r4 8 9 4.0
r5 2 9 0.5
.ends

.subckt PM_TOY%A vss 3 4 6 2
c1 3 vss 0.125f
r1 3 6 7.0
r2 6 4 1.5
r3 2 3 2.0
.ends

.subckt TOYINV VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.07 $Y=0.02
M1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 W=5.4e-08 nfin=2
+ $X=0.07 $Y=0.18
cc_1 N_Y_2 N_A_2 0.0625f
x_PM_TOY%Y vss Y N_M0_d N_M1_d N_Y_2 PM_TOY%Y
x_PM_TOY%A vss A N_M0_g N_M1_g N_A_2 PM_TOY%A
.ends

.subckt OTHER VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=5.4e-08 nfin=1
.ends
