# Routing tracks for the LOGAB logic on ihp-sg13g2 (MAKE_TRACKS of flow/config.mk).
# Metal1..Metal5 on the standard cells' grid: 0.48 um in x and 0.42 um in y
# (the site's width, and its height of 3.78 um / 9); the platform's own file puts
# Metal1 at 0.48 in y, Metal2 and Metal4 at 0.42 in x and Metal5 at 3.48 in x, which
# misses the cells' pins and makes detailed routing three times as long. TopMetal1/2 as the platform has them
# (the power grid's layers).
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
