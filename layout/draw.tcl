# ISSRA layout drawing procedures

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# label a port on metal and give it its order, class and use
proc label_port {name layer x1 y1 x2 y2 index class use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}
