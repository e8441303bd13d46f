# Layout extraction did not finish

## Cause

The first comparator layout placed the latch beside the preamp, with the spine column between them. Each block's Metal3 tracks ran into that column from its own side, so a preamp track and a latch track overlapped there, 0.04 um apart. `signoff extract` then stayed in Magic's `extract all` for more than 10 minutes on a cell that had extracted in about 1 s. The same cell finished at once with `extract no coupling`, and cutting the GDS down showed the stall at the overlapping tracks. Magic's limit on such a run is 60 minutes for a cell of this size, so a CI run would have lost an hour before its LVS failed.

## Fix

The blocks are stacked one above the other, so every row owns the whole width of its band and no two rows' tracks can meet. The spines stay on Metal4 and cross the bands freely. After the change `signoff extract` took about 1 s again and the kit's DRC deck found nothing.
