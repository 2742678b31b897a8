# vco_noise: PSP lists two noise sources under one name

The kit's PSP model names two noise sources of every transistor `flicker`, so a
parser keyed on the vector name keeps only one of them. The unit test whose first
`flicker` column is the non-zero one caught it: the device's sources no longer added
up to its total.

The post script now reads the noise file by column, and every device's white and
flicker parts must add up to its total within 0.1 %. In the kit's models the first
`flicker` column is the one near zero, so the old parser had kept the right one by
luck, and the ring's flicker jitter at tt moved only from 8.314 to 8.315 ps.
