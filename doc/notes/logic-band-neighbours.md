# Band search walking past the neighbours

The first version of the band step kept the band of every count below the target as its result, also while it counted the neighbours. A neighbour below the target then became the new result, its own lower neighbour was counted next, and the step walked down one band at a time (8, 7, 6, 5, 4 in the unit bench) until the time-out was near, ending three bands too slow.

The result is now set only by the binary search. The neighbour counts only compete for the nearest count, and the bench checks that the band kept is the one whose count at code 512 is nearest the target.
