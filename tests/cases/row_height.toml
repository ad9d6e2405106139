# sable8t row template 3.35 um high, not a whole number of Metal1 pitches
name = "sable8t"
height_nm = 3350
site = "sable8t_site"
site_width_nm = 480
lambda_nm = 100

[rails]
width_nm = 440
names = { VSS = 0, VDD = 3360 }

# NWell is shared with the mirrored row above
[nwell]
bottom_nm = 1470
top_nm = 3600
side_overhang_nm = 240

# The PMOS pSD band stops half pSD.b short of the top edge. Were it shared like
# NWell, a tap in one row would leave pSD notches against the band of the next.
[band]
bottom_nm = 1470
top_nm = 3205
side_overhang_nm = 200

[pins]
metal2_pitch_nm = 480
metal2_offset_nm = 240
metal1_pitch_nm = 420
metal1_tracks = [2, 3, 4, 5, 6]
landing_rules = ["V1.a", "V1.c", "V1.c1"]

# distance each class keeps from every side of the cell, in nm
[margins]
Activ = 105
GatPoly = 90
Cont = 90
Metal1 = 90
Via1 = 110
Metal2 = 105
tiepsd = 200
ntie = 230

[tap]
cell = "sable8t_tap"
tie_psd_top_max_nm = 1160
latchup_rules = ["LU.a", "LU.b"]
