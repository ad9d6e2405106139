# sable8t routing tracks

# put Metal1 and Metal2 on the row's grid
# Each cell pin holds its Via1 landing where a Metal1 track (y = 0.42 k) crosses
# a site centre (x = 0.24 + 0.48 k). The offsets count from the die corner, so
# the core's corner must sit on a multiple of the site.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# keep the kit platform's tracks above
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
