namespace eval spevra {
    # rows of hv devices, in um
    variable sd 0.5
    variable cut 0.16
    variable cut_inset 0.07
    variable poly_reach 0.48
    variable poly_end 0.2
    variable pc_gap 0.25
    variable strip_inset 0.06
    variable pc_inset 0.11
    variable track 0.3
    variable island_gap 1.0

    # metal3 lines
    variable line_width 0.4
    variable line_pitch 1.2

    # mirror arrays
    variable channel_gap 0.35
    variable channel_pitch 0.6
    variable row_gap 1.5

    # guard rings
    variable ring_width 0.5

    # least spacings of the transconductor core (Gat.b, M1.b, Act.b, NW.f1)
    variable core_gap 0.18
    variable core_margin 0.21
    variable core_well_gap 0.62

    # mim rules in um (MIM.a, MIM.f, MIM.g, MIM.c)
    # the vmim inset follows the kit's cap_cmim_draw
    variable mim_width 1.14
    variable mim_area_least 1.3
    variable mim_area_most 5625.0
    variable mim_surround 0.6
    variable mim_contact_inset 0.2
    variable mim_contact_least 1.14

    # top metals (TM1.b, TV2.c, TM2.a)
    variable top_space 1.64
    variable top_plate_least 1.9
    variable strap_width 2.0

    # dummy tie (TV1.c, TV1.d, magic's vmim to topvia1 space)
    variable tie_via 0.62
    variable tie_space 1.12
    variable tie_reach 0.42
    variable tie_pad 1.64

    variable trunk_pitch 0.6
    variable bus_pitch 0.6

    foreach layer {m4 m5 m6 m7 via3 via4 via5 via6 mimcap mimcc} {
        if {$layer ni $layers} {lappend layers $layer}
    }
}
