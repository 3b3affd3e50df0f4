* two loop capacitor lines
ci         vctrl vss {2.5p*cfac}
ci         vctrl vss {2p*cfac}
