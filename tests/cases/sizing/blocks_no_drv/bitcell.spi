* bit cell, stand-in
.subckt bitcell wbl wbl_b wwl rwl rwl_b rbl vdd vss
.ends bitcell
