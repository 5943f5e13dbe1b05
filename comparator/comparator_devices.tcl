# Comparator device cells, drawn by the kit's generators only (sky130::<device>_defaults/_check/
# _draw through ys_device, defined in yokeshift.magic.DEVICE_PROC). No sizes live here: the
# caller (comparator_layout_check.make_devices) reads comparator_params.yaml and calls
#   comparator_cells {{NAME MODEL W L} ...}
# with one entry per distinct (model, w, l).
#
# Transistors are single fingers (nf 1, m 1): the layout places m copies, so LVS sees m parallel
# devices. guard 0: the layout draws its own rings around rows of fingers, which is what lets
# the input pair sit in a ring of its own. full_metal 1 gives met1 source/drain strips and gate
# pad; topc 1 botc 0 puts the gate contact on top only, so the strips can leave downwards.
proc comparator_cells {cells} {
    foreach c $cells {
        lassign $c name model w l
        if {[string match cap_mim* $model]} {
            ys_device sky130_fd_pr__$model $name [list w $w l $l nx 1 ny 1]
        } else {
            ys_device sky130_fd_pr__$model $name \
                [list w $w l $l nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]
        }
    }
}
