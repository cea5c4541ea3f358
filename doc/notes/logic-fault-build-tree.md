# Logic: planted fault in a copied build tree

A planted fault runs in a copy of the project together with its build
folder. The copied `build/cpp/CMakeCache.txt` still names the original
checkout, so `cmake -S . -B build/cpp` in the copy stops with a source
mismatch, and a plain `cmake --build` would write into the original tree.
A second hazard is the Verilator build itself: it runs with `-Wall`, so a
patch that leaves a signal unread fails the build, and a build failure is
no catch.

## Fix

`make cpp` removes a build tree whose cache names another checkout and
configures afresh. In a copy with the logic fault applied, this rebuilt the
C++ in 84 s of wall time with two jobs, and the logic bench then printed
`failures = 43` over its 20 cases (model). The fault patch is a slip that keeps
every signal read: the swapped half in the mean is replaced by the straight
half, so the applied code carries the whole comparator offset.
