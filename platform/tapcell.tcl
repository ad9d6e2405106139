# sable8t well taps
#
# LU.a and LU.b allow 20 um from any N+ or P+ Activ to its well tie. Taps 20 um
# apart in a row, staggered by half that in the next, keep every device within
# 10 um of a tap in its own row.

# cut rows around blockages, then place the taps
cut_rows
tapcell -distance 20 -tapcell_master sable8t_tap
