# CPU table corner names

The CPU table took a run's corner as the part of its folder name before the first underscore, which was right for typ_sample_3 but merged slow_cold into slow and fast_hot into fast, so the ring configuration's table showed two runs at fast and none at fast_hot (CI of commit 87adae4). The corner is now the folder name less a trailing `_sample_N`, and a test holds fast and fast_hot apart and sums two slow_cold samples. In CI of commit 2e251c7 the table lists all five corners of the ring's configuration.
