# Slicer sampling instant in the lane

The lane first took the rising edge of a data phase at mid-rail as the sampling instant of its slicer. A 40 ns lane at the typical corner (schematic, band 11, code 449) was started with its data phases 0.09 UI early by that measure, yet the loop voted late on every update. A StrongARM samples after its clock crosses mid-rail, while its tail current builds up, and the bang-bang loop centres those effective instants, not the clock edges.

The lane stage now finds the delay from the clock edge to the effective instant (the aperture) by comparing each slicer decision with the sign of the CTLE output at the clock edge plus a trial delay. In the snapshot run the transmitter runs 2.5% fast, so that its transitions sweep a whole UI across the clock edges, and the best agreement spans 14 to 26 ps of trial delay. In the lane itself the edge slicers stay near the transitions while the loop tracks, and the best agreement is one or two 2 ps steps wide, so the phase errors use the lane's own aperture:

| Corner | Snapshot | Lane |
|---|---|---|
| typ | 65 to 69 ps | 59 to 62 ps |
| slow | 70 to 88 ps | 77 to 80 ps |
| fast | 36 to 53 ps | 44 ps |

The snapshot's value still sets the transmitter's delay, so the start phase can miss its aim by 0.02 UI. With the aperture added, the typical lane at code 449 started at −0.080 UI against the chosen −0.08 UI, and the loop voted early, as it must.

The model samples the CTLE output at the ring edge plus its decision delay, which is measured to the slicer's output and so is longer than the aperture. The model's phase and the lane's are compared only through the eye centre and the start file's phase_ui.
