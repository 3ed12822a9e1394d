* pinned photodiode bench model: stored charge on Q (1 V per fF of charge), dumped through PHOTO while TX is high,
* PHOTO held at the pinning level while TX is low

.subckt photodiode PHOTO TX Q VSS params: vpin=0.4 tau=4n
Cq Q VSS 1f
Rq Q VSS 1e15
* transfer opens above mid-rail on TX
Bxfer PHOTO VSS I = {1f/tau}*V(Q,VSS)/(1+exp(-(V(TX,VSS)-0.9)/0.03))
Bdump Q VSS I = {1f/tau}*V(Q,VSS)/(1+exp(-(V(TX,VSS)-0.9)/0.03))
Bpin PHOTO VSS I = 1u*(V(PHOTO,VSS)-vpin)*(1-1/(1+exp(-(V(TX,VSS)-0.9)/0.03)))
Rphoto PHOTO VSS 1e12
.ends photodiode
