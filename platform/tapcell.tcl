# sable8t well taps

# cut rows around blockages
cut_rows

# place the taps
# LU.a and LU.b allow 20 um from any N+ or P+ Activ to its well tie. Taps 20 um
# apart, staggered by half that in the next row, keep every device within 10 um
# of a tap in its own row.
tapcell -distance 20 -tapcell_master sable8t_tap
