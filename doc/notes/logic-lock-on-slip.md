# Lock declared on a slipping loop

With the far end 3000 ppm from the reference, the model's logic bench saw lock declared at the usual time after the band step while the loop integral still moved by 4 to 6 codes over the next 20 µs, so the phase slipped for several microseconds after lock. The frequency search leaves the ring at the reference, which passes the counted frequency check, and a phase that slips steadily sweeps the whole UI and keeps the votes balanced. A probe of the vote windows on the model at the typical corner read late and early within 1 to 8% of each other while slipping, against a declare limit of 25% at the time.

The data samplers pass the crossings once a slip, and there the edge sample often differs from two equal neighbouring data bits. The same probe counted 6 to 26 such glitches a window while slipping and none in lock, at ±300 ppm with and without 0.3 UIpp of sinusoidal jitter and after pulling in from ±1100 ppm. A window now needs at most one glitch per 256 transitions and late and early within an eighth, two such windows in a row declare lock, and the frequency check stays. A far end 3000 ppm off is therefore never declared locked in the logic bench's cases. The frequency check is taken once, when the windows first balance, so a far end nearer the check's edge (+1500 ppm in a later hand run of the logic at typ) can pass it while the loop is still pulling in and stays locked in track.
