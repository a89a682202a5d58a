# drawing procs of the tiny test libraries, for Magic

proc tiny::um {value} {
    return [format %.3fum $value]
}

proc tiny::paint_rect {layer x1 y1 x2 y2} {
    box values [tiny::um $x1] [tiny::um $y1] [tiny::um $x2] [tiny::um $y2]
    paint $layer
}

proc tiny::pin {name layer index use x1 y1 x2 y2 {shape ""}} {
    box values [tiny::um $x1] [tiny::um $y1] [tiny::um $x2] [tiny::um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $index
    port class bidirectional
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
    select clear
}
