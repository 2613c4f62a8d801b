# Coarse code search on the wrong bit

The coarse frequency search chose the next trial bit as the step index plus three, computed in the 3-bit width of the index. For the second step that sum is 8, which wrapped to 0, so the trial after code 512 was 513 instead of 768 or 256, and the search ended 38 codes short in the unit bench.

The sum is now taken in four bits. The bench checks the final code against the bench ring's target at codes 300, 550 and 700.
