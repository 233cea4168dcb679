soa waveforms: A dips to -0.7 V at 0.6 us, B rises to 3.4 V at 2.6 us while VDD is 3.0 V
vdd vdd 0 pwl(0 3.3 1u 3.3 2u 3.0 3u 3.0)
va a 0 pwl(0 0 0.5u 0 0.6u -0.7 0.7u 0 3u 0)
vb b 0 pwl(0 1 2.5u 1 2.6u 3.4 2.7u 1 3u 1)
