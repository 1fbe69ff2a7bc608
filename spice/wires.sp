* estimated wire loads of the nets that are not drawn yet
* basis: a 10T cell of about 4.6 um (along the word line) by 3.0 um (along the bit lines),
* 0.15 um wide metal with its neighbours at minimum space, about 0.15 fF/um in all

* word line across 16 columns, the replica column and the decoder gap, about 83 um
.subckt word_line_wire line vss
c1 line vss 12.5f
.ends word_line_wire

* bit line along 16 rows, about 46 um
.subckt bit_line_wire line vss
c1 line vss 7f
.ends bit_line_wire

* controller to one write driver, about 40 um on average
.subckt data_wire line vss
c1 line vss 6f
.ends data_wire

* column bus (pre_n, sae, saeb, wde) across 17 columns, about 80 um
.subckt column_bus_wire line vss
c1 line vss 12f
.ends column_bus_wire
