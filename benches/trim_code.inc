* trim pins from the code source CODE, each a VDD-level bit through 1k as at the other benches
bt4 D4 0 V = v(VDD)*(floor(v(CODE)/16+0.01) - 2*floor(v(CODE)/32+0.01))
bt3 D3 0 V = v(VDD)*(floor(v(CODE)/8+0.01) - 2*floor(v(CODE)/16+0.01))
bt2 D2 0 V = v(VDD)*(floor(v(CODE)/4+0.01) - 2*floor(v(CODE)/8+0.01))
bt1 D1 0 V = v(VDD)*(floor(v(CODE)/2+0.01) - 2*floor(v(CODE)/4+0.01))
bt0 D0 0 V = v(VDD)*(floor(v(CODE)+0.01) - 2*floor(v(CODE)/2+0.01))
rt4 D4 TRIM4 1k
rt3 D3 TRIM3 1k
rt2 D2 TRIM2 1k
rt1 D1 TRIM1 1k
rt0 D0 TRIM0 1k
