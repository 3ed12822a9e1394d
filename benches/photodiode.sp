* pinned photodiode bench model
* The stored charge on Q (1 V per fC) goes into FD while TX is high. PHOTO follows FD while TX is on,
* so the empty well neither gives nor takes charge through the transfer gate, and is pinned when TX is off.

.subckt photodiode PHOTO TX FD Q VSS params: vpin=0.4 tau=4n
Cq Q VSS 1f
Rq Q VSS 1e15
Bxfer FD VSS I = {1f/tau}*V(Q,VSS)*(0.5+0.5*tanh((V(TX,VSS)-0.9)/0.06))
Bdump Q VSS I = {1f/tau}*V(Q,VSS)*(0.5+0.5*tanh((V(TX,VSS)-0.9)/0.06))
Bpin PHOTO VSS I = 100u*(V(PHOTO,VSS)-vpin-(V(FD,VSS)-vpin)*(0.5+0.5*tanh((V(TX,VSS)-0.3)/0.06)))
.ends photodiode
