gable-biquad ac r1 8 gm1 16 at 27 C
.end
