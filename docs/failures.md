# Design failures

Each design failure met while building SALVO: what failed, its cause, and the fix. Figures name
the run that made them (bench, corner, schematic or extracted). Newest last.

