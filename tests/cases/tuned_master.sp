* tuning voltage fixture
vtune vtune 0 dc 0.55

* balanced drive
vdrive_p drp 0 dc 0 ac 0.5
vdrive_n drn 0 dc 0 ac 0.5 180

* master
xmaster drp drn mop mon vtune tuned_master polarity={polarity}
