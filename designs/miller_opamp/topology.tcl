# Connections of the two-stage Miller amplifier, the same in every kit
dict create \
    cell miller_opamp \
    ports {vdd vss inp inn out ibias} \
    directions {vdd inout vss inout inp input inn input out output ibias input} \
    regions {MB strong MT strong M1 weak M2 weak M3 strong M4 strong M6 weak M7 strong} \
    groups {
        pair   {label "input pair" devices {M1 M2} arrangement centroid}
        mirror {label "first-stage mirror" devices {M3 M4} arrangement centroid}
        bias   {label "bias family" devices {MB MT M7} arrangement family}
    } \
    fed {
        MB {reference}
        MT {mirror MB}
        M7 {mirror MB}
        M1 {share MT 2}
        M2 {share MT 2}
        M3 {same M1}
        M4 {same M2}
        M6 {same M7}
    } \
    nets {
        MB {d ibias g ibias s vdd  b vdd}
        MT {d tail  g ibias s vdd  b vdd}
        M1 {d nmir  g inn   s tail b vdd}
        M2 {d n1    g inp   s tail b vdd}
        M3 {d nmir  g nmir  s vss  b vss}
        M4 {d n1    g nmir  s vss  b vss}
        M6 {d out   g n1    s vss  b vss}
        M7 {d out   g ibias s vdd  b vdd}
        Cc {c0 nz c1 out}
        Rz {r0 n1 r1 nz sub vss}
    }
