name no_contacts
sites 3
conductors {
    P1 {layer li1 kind column rects {{0.115 1.725 0.285 2.465}}}
}
devices {}
