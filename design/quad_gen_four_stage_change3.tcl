# Four-stage record, third change: the second change with a fifth stage, a
# second copy of stage 3 before the last; read by tenphasor in a safe
# interpreter
dict create \
    stages {
        {
            set_a {units 3 l 0.20 wn 0.42 wp 0.84}
            set_b {units 1 l 0.60 wn 0.42 wp 0.84}
            set_c {units 3 l 0.30 wn 0.48 wp 0.96}
        }
        {
            set_a {units 3 l 0.25 wn 0.42 wp 1.26}
            set_b {units 1 l 0.60 wn 0.42 wp 0.84}
            set_c {units 2 l 0.35 wn 0.48 wp 0.96}
        }
        {
            set_a {units 3 l 0.20 wn 0.42 wp 1.26}
            set_b {units 1 l 0.40 wn 0.42 wp 0.84}
            set_c {units 2 l 0.30 wn 0.48 wp 0.96}
        }
        {
            set_a {units 3 l 0.20 wn 0.42 wp 1.26}
            set_b {units 1 l 0.40 wn 0.42 wp 0.84}
            set_c {units 2 l 0.30 wn 0.48 wp 0.96}
        }
        {
            set_a {units 4 l 0.33 wn 0.42 wp 1.26}
            set_b {units 1 l 0.50 wn 0.42 wp 0.84}
            set_c {units 3 l 0.35 wn 0.48 wp 0.96}
        }
    } \
    chain {
        {wn 0.42 wp 2.10 l 0.28}
        {wn 1.00 wp 1.26 l 0.28}
    } \
    out_stage {
        window {wn 1.0 wp 0.42 l 0.15}
        pulse  {wn 3.0 wp 2.0 l 0.15}
        reset  {wn 1.0 wp 3.0 l 0.15}
        drive  {wn 3.0 wp 4.5 l 0.15}
        sense  {wn 0.42 wp 0.42 l 0.15}
        hold   {wn 0.42 wp 0.42 l 1.0}
    }
