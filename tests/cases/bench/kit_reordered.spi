* A kit netlist whose level-up has its supplies in another order
.subckt sg13g2_LevelUp iovdd vdd vss i o
.ends sg13g2_LevelUp
