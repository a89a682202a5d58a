name one_pair_options
sites 3
conductors {
    P1 {layer li1 kind column rects {{0.115 1.725 0.285 2.465}}}
    P2 {layer li1 kind column rects {{0.975 1.725 1.145 2.465}}}
    N1 {layer li1 kind column rects {{0.115 -0.085 0.285 0.655}}}
    N2 {layer li1 kind column rects {{0.975 -0.085 1.145 0.655}}}
    G1 {layer poly kind gate rects {{0.555 0.145 0.705 2.235} {0.495 1.015 0.765 1.285}} optional_rects {pad {0.495 1.015 0.765 1.285}}}
    PAD {layer li1 kind pad rects {{0.465 1.065 0.795 1.235}}}
    VPWR {layer met1 kind rail net VPWR rects {{0.000 2.140 1.380 2.620}}}
    VGND {layer met1 kind rail net VGND rects {{0.000 -0.240 1.380 0.240}}}
    L1 {layer met1 kind line pin 1 rects {{0.055 0.435 0.345 1.945}}}
    L2 {layer met1 kind line pin 1 rects {{0.915 0.435 1.205 1.945}}}
    L3 {layer met1 kind line pin 1 rects {{0.485 0.435 0.775 1.945}} optional_rects {tall {0.485 1.945 0.775 2.085}}}
    L4 {layer met1 kind line when reach rects {{1.265 0.435 1.380 1.945}}}
    X1 {layer li1 kind level when level rects {{0.465 1.405 0.795 1.575}}}
    X2 {layer li1 kind level when {level upper} rects {{0.465 1.745 0.795 1.915}}}
}
devices {
    MP {type pfet gate G1 diffusion {P1 P2} pair 1}
    MN {type nfet gate G1 diffusion {N1 N2} pair 1}
}
links {
    level_pad {joins {X1 PAD} when level rects {{0.545 1.235 0.715 1.405}}}
    upper_level {joins {X2 X1} rects {{0.545 1.575 0.715 1.745}}}
    reach_line {joins {L4 L2} when bridge rects {{1.205 1.000 1.265 1.200}}}
}
contacts {
    p1_rail {layer mcon joins {P1 VPWR} rect {0.115 2.295 0.285 2.465}}
    p2_rail {layer mcon joins {P2 VPWR} rect {0.975 2.295 1.145 2.465}}
    n1_rail {layer mcon joins {N1 VGND} rect {0.115 -0.085 0.285 0.085}}
    n2_rail {layer mcon joins {N2 VGND} rect {0.975 -0.085 1.145 0.085}}
    p1_line {layer mcon joins {P1 L1} rect {0.115 1.745 0.285 1.915}}
    n1_line {layer mcon joins {N1 L1} rect {0.115 0.465 0.285 0.635}}
    p2_line {layer mcon joins {P2 L2} rect {0.975 1.745 1.145 1.915}}
    n2_line {layer mcon joins {N2 L2} rect {0.975 0.465 1.145 0.635}}
    gate_pad {layer licon joins {G1 PAD} rect {0.545 1.065 0.715 1.235}}
    pad_line {layer mcon joins {PAD L3} rect {0.545 1.065 0.715 1.235}}
    x1_line {layer mcon joins {X1 L3} when line rect {0.545 1.405 0.715 1.575}}
    x2_line {layer mcon joins {X2 L3} rect {0.545 1.745 0.715 1.915}}
}
options {pad {} tall {} level {} upper {} reach {} bridge {} line {}}
rules {{!upper level} {!line level} {!bridge reach}}
diffusion {{gates 0.630 pitch 0.860}}
