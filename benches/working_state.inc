* Working state of the reference
* Every deck that instantiates the macro as Xdut includes this file and reads v(state), which is 1 only
* while the generator carries its working current. It looks at port nets of utr_refcore alone
* (VCORE, PB and NT), because the extracted cell keeps no inner device or net names.
.param state_vcore_min=0.55
.param state_vcore_max=1.20
.param state_drive_min=0.30
.param state_nt_min=0.02
Bstate state 0 V = (v(xdut.vcore) > state_vcore_min) && (v(xdut.vcore) < state_vcore_max) && (v(vdd) - v(xdut.pb) > state_drive_min) && (v(xdut.nt) > state_nt_min) ? 1 : 0
