* rows 1 to 3 of the measured frame, which starts at tfirst; the deck measures pd_fall, where its wake begins

* row 3 at the end of its window is the settled output
.meas tran settled avg v(cds) from={tfirst+2*trow+78*tclk} to={tfirst+2*trow+79*tclk}

* largest excursion of each row over its valid window, to cycle 79
.meas tran high1 max v(cds) from={tfirst+valid*tclk} to={tfirst+79*tclk}
.meas tran low1 min v(cds) from={tfirst+valid*tclk} to={tfirst+79*tclk}
.meas tran high2 max v(cds) from={tfirst+trow+valid*tclk} to={tfirst+trow+79*tclk}
.meas tran low2 min v(cds) from={tfirst+trow+valid*tclk} to={tfirst+trow+79*tclk}
.meas tran high3 max v(cds) from={tfirst+2*trow+valid*tclk} to={tfirst+2*trow+79*tclk}
.meas tran low3 min v(cds) from={tfirst+2*trow+valid*tclk} to={tfirst+2*trow+79*tclk}
.meas tran row1_error_mv param='1e3*max(high1-settled, settled-low1)'
.meas tran row2_error_mv param='1e3*max(high2-settled, settled-low2)'
.meas tran row3_error_mv param='1e3*max(high3-settled, settled-low3)'

* first row within 1 mV over its whole window; with none the division fails, and so does the run
.meas tran first_row param='row1_error_mv < 1 ? 1 : (row2_error_mv < 1 ? 2 : (row3_error_mv < 1 ? 3 : 0))'
.meas tran qualified param='first_row > 0 ? 1 : 0'
.meas tran wake_time_us param='1e6*(tfirst+(first_row-1)*trow+valid*tclk-pd_fall)/qualified'
