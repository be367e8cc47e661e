* copy fixtures
ven_copy_drive en_copy_drive 0 1.2
vtune vtune_copy 0 dc 0

* balanced input and the copy
vcopy_p copy_inp 0 dc 0 ac 0.5
vcopy_n copy_inn 0 dc 0 ac 0.5 180
xcopy_p copy_inp copy_outp vtune_copy tunable_ladder
xcopy_n copy_inn copy_outn vtune_copy tunable_ladder
