.subckt level_shifter IN OUT OUTB VDDL VDDH VSS
* INPUT INVERTER
* hv devices on VDDL keep the cell self-contained, and minimum-length sizes
* are enough because the inverter drives one pull-down gate
xni INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpi INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1

* LATCH
* pull-downs are 2 um wide because their gates see only about 0.3 V of
* overdrive at ss_cold with vddl = 1.08 V
xna NA IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xnb NB INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* loads are 0.3/1.5 um so that they stay several times weaker than the
* pull-downs at that corner, and still charge one inverter gate in about 1 ns
xpa NA NB VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1
xpb NB NA VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1

* OUTPUT INVERTERS
* 1/0.45 and 2/0.4 um give edges near 1 ns into 30 fF and keep the load off
* the latch nodes
xno OUT NA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpo OUT NA VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
xnob OUTB NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpob OUTB NB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
.ends level_shifter
