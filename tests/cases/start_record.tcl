# Test input: the starting sizing record, kept fixed for the corrector cases
dict create \
    stages 6 \
    set_a {units 4 l 0.30 wn 0.42 wp 0.84} \
    set_b {units 1 l 0.30 wn 0.49 wp 0.98} \
    set_c {units 3 l 0.40 wn 0.48 wp 0.96}
