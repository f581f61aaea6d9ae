.subckt level_shifter IN OUT OUTB VDDL VDDH VSS
* INPUT INVERTER
* hv devices on VDDL keep the cell self-contained; both only drive one pull-down gate
xni INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpi INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1

* LATCH
* pull-downs see about 0.3 V of overdrive at ss_cold and vddl = 1.08 V, so they are wide
xna NA IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xnb NB INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* loads long and narrow to stay several times weaker than the pull-downs at ss_cold
xpa NA NB VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1
xpb NB NA VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1

* OUTPUT INVERTERS
* sized for about 1 ns edges into 30 fF, and they keep the load off the latch nodes
xno OUT NA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpo OUT NA VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
xnob OUTB NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpob OUTB NB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
.ends level_shifter
