* Two stages of an inverter with kit-style cells below it, for the mismatch tests.
* CELL and its parasitic helper follow the layout of the converted kit cells.

.subckt PM_CELL%A vss 1 2
c1 1 vss 0.01f $X=0.1 $Y=0.1
r1 1 2 10 $w=1e-08 $l=2e-08
+ $X=0.1 $Y=0.2
.ends

.subckt CELL VSS VDD A Y
NM0 Y N_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
NM1 Y N_g VDD VDD pmos_lvt L=2e-08
+ nfin=2 $X=0.071 $Y=0.162
x_PM_CELL%A vss A N_g PM_CELL%A
.ends CELL

.subckt stage in out vdd vss
* MAIN INVERTER
Nmn out in vss vss nmos_lvt l=40n nfin=4 nf=2 $ pull-down
Nmp out in vdd vdd pmos_lvt l=40n nfin=4 nf=2
* KIT CELLS
x1 vss vdd in mid CELL
x2 vss vdd mid out CELL
Cmid mid vss 0.15f
.ends stage

.subckt chain in out vdd vss
xa in m vdd vss stage
xb m out vdd vss stage
R1 m vss 1k
.ends chain
