name conductor_twice
sites 3
conductors {
    P1 {layer li1 kind column rects {{0.115 1.725 0.285 2.465}}}
    VPWR {layer met1 kind rail net VPWR rects {{0.000 2.140 1.380 2.620}}}
    P1 {layer li1 kind column rects {{0.975 1.725 1.145 2.465}}}
}
devices {}
contacts {}
