# The twin's strobe never rose

In the first run of gating with its twin, `strobe` stayed low while `up`, `dn_a` and `dn_b` moved. The twin's `sample` followed `sample_en` about 30 ps later, where it should have risen at the next clock edge with a flip-flop's delay.

The input bridge named its output for `sample_en` `sample_d`, and the d_buffer that delays the twin's `sample` output used the same name for its own output. Both drove one digital node. Every net into and out of the twin now ends in `_t`, the delayed outputs in `_d`, and the strobe then rose at Carry + 0.5 clock within 5 ps of the transistor cells at tt.
