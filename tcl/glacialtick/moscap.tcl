# MOS CAPACITOR
# The gate is G, and drain, source and body are all the ring's net B, drawn
# as the switch draws its fingers

proc glacialtick::moscap_layout {parameters} {
    set parameters [finger_parameters moscap $parameters {type w l fingers ring_width} {w l} \
        {type nfet_01v8 fingers 1 ring_width 0.5}]
    set parameters [finger_sizes $parameters]
    set nodes [lrepeat [expr {[dict get $parameters fingers] + 1}] B]
    set layout [finger_cell $parameters $nodes {B} {G B}]
    return [dict merge $layout [dict create instances [finger_instances $layout $parameters {B G B B}]]]
}

proc glacialtick::moscap {name parameters directory} {
    set layout [moscap_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
