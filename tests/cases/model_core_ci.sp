* loop capacitor lines for the C_I reader
ci         vctrl vss {2.5p*cfac}
