* Working state of the reference
* Every deck that instantiates the macro as Xdut includes this file and reads v(state), which is 1 only
* while the generator carries its working current. It looks at port nets of utr_refcore alone
* (VCORE, PB and NT), because the extracted cell keeps no inner device or net names.
.param state_vcore_min=0.55
.param state_vcore_max=1.20
.param state_drive_min=0.30
.param state_nt_min=0.02
* Each margin is formed by a controlled source and compared with zero by u(), because a B-source
* that subtracts a limit from a node that gmin stepping has driven to inf stops with an error.
Estate_vcore state_vcore 0 xdut.vcore 0 1
Vstate_vcore_min state_vcore state_vcore_low {state_vcore_min}
Vstate_vcore_max state_vcore_high state_vcore {-state_vcore_max}
Estate_drive state_drive 0 vdd xdut.pb 1
Vstate_drive_min state_drive state_drive_low {state_drive_min}
Estate_nt state_nt 0 xdut.nt 0 1
Vstate_nt_min state_nt state_nt_low {state_nt_min}
Bstate state 0 V = u(v(state_vcore_low)) * u(-v(state_vcore_high)) * u(v(state_drive_low)) * u(v(state_nt_low))
