* Receive front end: pads, termination and CTLE

.subckt frontend padp padn outp outn avdd avss vbias

* pads
xpadp padp corep avdd avss pad_esd
xpadn padn coren avdd avss pad_esd

* termination and equaliser
xterm corep coren avdd avss rx_term
xctle corep coren outp outn avdd avss vbias ctle

.ends
