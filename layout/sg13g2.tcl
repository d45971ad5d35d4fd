# SG13G2 layers, rules and pitches used to draw the comparator, in um.

namespace eval asaro::layout {
    variable kits

    # Magic technology and layer names. SG13G2 has no local interconnect, so
    # each plan layer moves one metal up: li is Metal1, mcon Via1, m1 Metal2 and
    # so on. The taps are nsd and psd, which Magic joins to the well and the
    # substrate; its ntap and ptap types would extract as ntap1 and ptap1 devices.
    dict set kits sg13g2 technology ihp-sg13g2
    dict set kits sg13g2 layers [dict create \
        nwell nwell \
        poly poly polycontact pc \
        li metal1 mcon via1 m1 metal2 via1 via2 m2 metal3 via2 via3 m3 metal4 \
        pmos {diff pdiff contact pdc tap nsd tapcontact nsc} \
        nmos {diff ndiff contact ndc tap psd tapcontact psc}]

    # Rule names of the plan, values and the kit rules they follow. A via is
    # drawn 0.01 um larger than its cut, because Magic's GDS output insets
    # every Via1 to Via3 cut by 0.005 um and draws no cut in a smaller square.
    dict set kits sg13g2 rules [apply {{table} {
        set rules [dict create]
        foreach {name value basis} $table {
            dict set rules $name $value
        }
        return $rules
    }} {
        grid          0.005  {layout grid}
        implant       0.03   {pSD beyond a p-tap, from Magic's GDS output}
        strip         0.38   {Cnt.a 0.16 + 2 x Cnt.f 0.11}
        contact       0.16   {Cnt.a}
        contact_end   0.07   {Cnt.c}
        mcon          0.20   {V1.a 0.19 + cut inset}
        strip_li      0.21   {V1.a 0.19 + 2 x V1.c 0.01}
        strap         0.26   {M2.a 0.20; leaves M2.b 0.21 at the 0.51 um strip pitch}
        strap_length  0.56   {M2.d 0.144 um2 of a strap; M1.d 0.09 um2 under it}
        endcap        0.18   {Gat.c}
        poly_diff     0.07   {Gat.d}
        head_gap      0.22   {head_contact - Cnt.d 0.07}
        head_contact  0.29   {Cnt.e 0.14; keeps bus pads M3.b 0.21 from the tracks}
        head_depth    0.52   {head_contact + Cnt.a + Cnt.d}
        bus_inner     0.26   {M2.b 0.21 to the straps}
        bus_outer     0.48   {M2.c 0.005 around the Via1 cut}
        pad_half      0.155  {M1.d 0.09 um2 with pad_rim}
        pad_rim       0.07   {M1.d; M1.b 0.18 to the strip}
        wide_gate     0.30   {Cnt.a + 2 x Cnt.d}
        narrow_bar    0.30   {Cnt.a + 2 x Cnt.d}
        via1          0.20   {V2.a 0.19 + cut inset}
        via2          0.20   {V3.a 0.19 + cut inset}
        m1_end        0.07   {M2.c1 0.05 beyond the Via1 cut}
        li_over       0      {M1.c1 0.05 within contact_end}
        pad_long      0.23   {M2.d 0.144 um2 with pad_short}
        pad_short     0.16   {M2.b 0.21 from a bus pad to the straps}
        landing       0.2    {M3.d 0.144 um2}
        track_pad     0.1    {within the narrowest track, M3.b 0.21 to the next}
        link          0.25   {}
        stack_clear   0.1    {}
        m2_end        0.1    {M3.c1 0.05 beyond the Via2 cut}
        track         0.5    {}
        pair_track    1.0    {}
        track_gap     0.25   {M3.e 0.24 beside lines over 0.39 um}
        track_edge    0.05   {M2.c1 0.05 from the strap end to the Via2 cut}
        m3_width      0.4    {}
        m3_pitch      0.9    {}
        island_gap    0.4    {Act.b 0.21}
        tap_width     0.36   {a Via1 square with tap_via on both sides}
        tap_contact   0.07   {Cnt.c}
        tap_li        0      {Metal1 over the whole tap}
        tap_via       0.08   {V1.c 0.01 around the Via1 cut}
        well_tap      0.24   {NW.e}
        well_diff     0.31   {NW.c}
        ptap_well     0.24   {NW.f}
        ring_diff     0.30   {Act.b 0.21; pSD.c 0.18 and pSD.d1 0.03 to the n-tap}
        ring_bar      0.20   {Gat.d 0.07}
        row_gap       1.25   {Gat.b 0.18 and M1.b 0.18 between facing heads}
        dummy_width   0.6    {at least strap_length}
        rail_gap      0.5    {pSD.d 0.18 and pSD.j 0.30 from the rail's pSD}
        channel_gap   0.4    {}
        collector     0.5    {}
        side_gap      0.5    {}
        left_margin   0.4    {}
    }]
}
