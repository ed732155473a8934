gable-biquad ac r1 6 gm1 14 at 27 C
.end
