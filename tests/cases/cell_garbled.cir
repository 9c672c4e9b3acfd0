* garbled cell: a device line the generator cannot read
.subckt cell_garbled A B
M1 A B 0 0 nmos
.ends
