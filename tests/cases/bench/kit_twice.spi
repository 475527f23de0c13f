* A kit netlist that defines the level-up twice
.subckt sg13g2_LevelUp vdd iovdd vss i o
.ends sg13g2_LevelUp
.subckt sg13g2_LevelUp vdd iovdd vss i o
.ends sg13g2_LevelUp
