* A test cell of one sg13_hv_nmos, one dantenna and one cap_cmim as signoff extract wrote it
* toy_cell, extracted by Magic
.subckt toy_cell D G S GND K TOP BOT
X0 GND K dantenna l=2u w=2u
X1 TOP BOT cap_cmim l=5u w=5u
X2 D G S GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw0 BOT GND 9.498e-16
Cw1 BOT K 1.211e-17
Cw2 BOT TOP 4.0593e-16
Cw3 D G 1.731e-17
Cw4 D GND 4.502e-17
Cw5 D K 5e-18
Cw6 D S 5.119e-17
Cw7 G GND 2.1987e-16
Cw8 G K 1.97e-18
Cw9 G S 1.731e-17
Cw10 GND K 2.2327e-16
Cw11 GND S 5.093e-17
Cw12 GND TOP 7.1408e-16
Cw13 K TOP 9.28e-18
.ends toy_cell
