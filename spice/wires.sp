* estimated wire loads of the nets that are not drawn yet
* basis: 0.15 um wide metal with its neighbours at minimum space, about 0.15 fF/um in all

* word line from the decoder to the array's edge, about 5 um; the array's own wiring
* comes from its extraction
.subckt decoder_gap_wire line vss
c1 line vss 0.75f
.ends decoder_gap_wire

* controller to one write driver, about 40 um on average
.subckt data_wire line vss
c1 line vss 6f
.ends data_wire

* column bus (pre_n, sae, saeb, wde, and rd_en and rdone_bus between the decoder and the replica column) across the 17 drawn columns, about 93 um
* of metal 2 at 0.18 to 0.2 fF/um (area, fringe and both neighbours at minimum space, from the kit's metal-2 figures)
.subckt column_bus_wire line vss
c1 line vss 19f
.ends column_bus_wire

* RWLR from the decoder to its only pin, at the array's bottom edge under the replica column (x = 88.6 um): the
* 5 um gap and about 88 um across the periphery on metal 2, on the column bus's basis
.subckt rwlr_run_wire line vss
c1 line vss 16f
.ends rwlr_run_wire
