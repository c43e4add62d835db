* COMPARATOR IN THE COLUMN
* The comparator sees the column's own source impedances: the top plate through
* the CDAC, bottom plates on the references with the MSB trial set, and the
* replica through its array. It has its own supply, so a plain case beside it
* keeps its power apart. The including deck gives the nodes reference (1.0 V),
* clocksource, enablesource and tracksource, and the MSB trial's pulse as
* msb_delay, msb_width and msb_period.
vcolumnsupply columnsupply 0 {vdd}
rcolumnsupply columnsupply vdda_column 1
rcolumnreference reference vcm_column 100
vrefp refpsource 0 1.25
rrefp refpsource vrefp 100
vrefn refnsource 0 0.75
rrefn refnsource vrefn 100
rcolumnclock clocksource clk_column 50
rcolumnenable enablesource en_column 1k
rcolumntrack tracksource track_column 50
vmsb msbsource 0 pulse(0 {vdd} {msb_delay} 100p 100p {msb_width} {msb_period})
rmsb msbsource msb 50
rlow 0 low 50
vcolumnsearch searched_column reference dc 0
vcolumnstep stepped_column searched_column pwl(0 0 100n 0 101n 0 200n 0 201n 0)
rbuffered stepped_column buffered 100
xcdac buffered vcm_column vrefp vrefn track_column low low low low low msb top replica vdda_column 0 vcm_column cdac
xcolumncomparator top replica clk_column en_column dec_column vdda_column 0 comparator
ccolumnbridge dec_column 0 5f
