* -----------------------------------------------------------------------------
* hand_mod.lib
* Model file that corner_hand.lib includes
* -----------------------------------------------------------------------------
.param hand_nmos_toxo = 1
