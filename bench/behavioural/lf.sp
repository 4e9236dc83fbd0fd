* Loop filter behavioural model

.subckt lf vctrl vss params: lf_c=106p

c1 vctrl vss {lf_c}

.ends lf
