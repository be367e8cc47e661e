* drive
vdrive drive 0 dc 0 ac 1

* units whose output current into a held node is a set Gm of the drive
vhold_low_minus_p held_low_minus 0 dc 0
g_low_minus 0 held_low_minus drive 0 {gm_low_minus}
vhold_low_middle_p held_low_middle 0 dc 0
g_low_middle 0 held_low_middle drive 0 {gm_low_middle}
vhold_low_plus_p held_low_plus 0 dc 0
g_low_plus 0 held_low_plus drive 0 {gm_low_plus}
vhold_high_minus_p held_high_minus 0 dc 0
g_high_minus 0 held_high_minus drive 0 {gm_high_minus}
vhold_high_middle_p held_high_middle 0 dc 0
g_high_middle 0 held_high_middle drive 0 {gm_high_middle}
vhold_high_plus_p held_high_plus 0 dc 0
g_high_plus 0 held_high_plus drive 0 {gm_high_plus}
