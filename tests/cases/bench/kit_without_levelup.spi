* A kit netlist without the level-up
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
.ends sg13g2_LevelDown
