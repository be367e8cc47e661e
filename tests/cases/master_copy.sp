* master copy on the copy's Vtune
vdrive_p drp 0 dc 0 ac 0.5
vdrive_n drn 0 dc 0 ac 0.5 180
xmaster drp drn mop mon vtune_copy tuned_master polarity={polarity}
