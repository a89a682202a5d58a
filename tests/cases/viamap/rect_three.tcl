name rect_three
sites 3
conductors {
    P1 {layer li1 kind column rects {{0.115 1.725 0.285}}}
}
devices {}
contacts {}
