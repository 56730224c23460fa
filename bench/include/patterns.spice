* the four test patterns, weights in S and drops in V for pixels 1 to 4 of pattern {pattern}
.param g1={pattern == 1 ? 4.40u : pattern == 2 ? 2.00u : pattern == 3 ? 2.90u : 2.48u}
.param g2={pattern == 1 ? 1.05u : pattern == 2 ? 6.00u : pattern == 3 ? 5.28u : 5.50u}
.param g3={pattern == 1 ? 3.88u : pattern == 2 ? 3.80u : pattern == 3 ? 3.00u : 1.12u}
.param g4={pattern == 1 ? 5.52u : pattern == 2 ? 4.40u : pattern == 3 ? 3.80u : 5.20u}
.param drop1={pattern == 1 ? 0.100 : pattern == 2 ? 0.200 : pattern == 3 ? 0.100 : 0.250}
.param drop2={pattern == 1 ? 0.200 : pattern == 2 ? 0.105 : pattern == 3 ? 0.250 : 0.080}
.param drop3={pattern == 1 ? 0.250 : pattern == 2 ? 0.050 : pattern == 3 ? 0.200 : 0.250}
.param drop4={pattern == 1 ? 0.125 : pattern == 2 ? 0.200 : pattern == 3 ? 0.250 : 0.025}
