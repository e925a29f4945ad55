# Planted faults

Each planted fault is a patch for `patch -p1`, applied by `signoff` to a copy of the project. Its first lines say that it is a deliberate test bug. A patch comes with the part that it tests, and its `[[fault]]` entry goes into the configuration of each kit. None is planted yet; the five faults of the plan are rows of `signoff/pending`.
