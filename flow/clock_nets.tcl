# Clock nets left without a tree

# The clock pin drives the synchroniser's two flops and the three clock
# gates, and each gate drives its own flops, 6 to 12 of them within the
# 60 um core. A tree would add two buffer levels to each side of the gates:
# 0.9 ns more latency at the slow corner, which breaks the output budget,
# and about 15 uA of switching while the gates are shut. Each gate is sized
# in the RTL for its load instead.
set_cts_config -skip_nets {clk clk_sequence clk_steps clk_code}
