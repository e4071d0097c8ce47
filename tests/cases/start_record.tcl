# Test input: the starting sizing record, kept fixed for the corrector cases
set stage {
    set_a {units 4 l 0.30 wn 0.42 wp 0.84}
    set_b {units 1 l 0.30 wn 0.49 wp 0.98}
    set_c {units 3 l 0.40 wn 0.48 wp 0.96}
}

dict create \
    stages [lrepeat 6 $stage] \
    out_stage {
        window {wn 1.0 wp 0.42 l 0.15}
        pulse  {wn 3.0 wp 2.0 l 0.15}
        reset  {wn 1.0 wp 2.0 l 0.15}
        drive  {wn 3.0 wp 3.5 l 0.15}
        sense  {wn 0.42 wp 0.42 l 0.15}
        hold   {wn 0.42 wp 0.42 l 1.0}
    }
