* no_cell.cdl  A subckt whose name is not in the cell table
.SUBCKT test_inverter A Y VDD VSS
Mpull_down Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
Mpull_up Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS
