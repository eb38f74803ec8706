* -----------------------------------------------------------------------------
* corner_hand.lib
* Two sections of a MOS corner library, after the kit's layout
* -----------------------------------------------------------------------------

.LIB mos_tt
  .param hand_nmos_vfbo = 1.0

  .include hand_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param hand_nmos_vfbo = 0.9
  .include hand_mod.lib
.ENDL mos_ss
