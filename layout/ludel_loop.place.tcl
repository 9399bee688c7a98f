# CELLS
# Stacked from the bottom up with their left edges aligned. The pump sits next
# to the delay element, so VD and IQ4 run only between neighbours.
set stack {XDISC XPUMP XDELAY}

# CHANNEL
# One met1 column a net, left of the cells, listed from the cells outwards. VD
# is outermost, beside the spine of Cb's top plates, and no stub of another
# net ends beyond it.
set columns {LEAD LAG MISS RST ARM DP1 P1 P2 IBIAS IQ4 VD}

# CB ARRAY
# Columns of Cb units over the channel and the cells; rows are added until the
# units fit beside the MIM caps of the cells.
set cb_columns 4
