# ---------------------------------------------------------------------------
# signoff_points.toml  hd sdfxtp_1 CLK to Q points signoff checks
# ---------------------------------------------------------------------------

# Signoff's arcs items for hd sdfxtp_1 CLK to Q in its CI run of commit
# 8d20d77: the edge of Q, the slew of CLK in ps, the load on Q in fF, and
# the hd table's delay and slew there in ps.

[[point]]
edge           = "fall"
clock_slew_ps  = 175.2
load_ff        = 30.79
table_delay_ps = 304.2
table_slew_ps  = 134.3

[[point]]
edge           = "fall"
clock_slew_ps  = 63.74
load_ff        = 50.49
table_delay_ps = 340.4
table_slew_ps  = 217.2

[[point]]
edge           = "rise"
clock_slew_ps  = 358.4
load_ff        = 160
table_delay_ps = 1421
table_slew_ps  = 1685

[[point]]
edge           = "rise"
clock_slew_ps  = 130.4
load_ff        = 4.261
table_delay_ps = 235.2
table_slew_ps  = 52.3
