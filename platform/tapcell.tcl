# sable8t well taps

# cut rows around blockages
cut_rows

# place the taps
# tapcell fills every other row, with taps twice the distance apart and staggered
# by the distance. Each NWell is shared by two rows, one of which holds taps, so
# no device lies farther than about hypot(15, 3.36) = 15.4 um from a tie, inside
# the 20 um of LU.a and LU.b.
tapcell -distance 15 -tapcell_master sable8t_tap
