# Planted faults

Each planted fault is a patch for `patch -p1`, whose first lines say that it is a deliberate test bug. A patch comes with the part that it tests.

| Patch | Planted by | Must fail |
|---|---|---|
| `guard_ring_deleted.patch` | `signoff` (the `[[fault]]` entries of `signoff/cap_afe_sky130.toml` and `signoff/cap_afe_sg13g2.toml`) and `tests/test_checks.py` on both kits | The ring check, which finds the comparator's isolated ring missing from the GDS |
| `check_tap_gap.patch` | `tests/test_checks.py` on both kits | The ring check, on a 5 nm slit across the comparator's substrate ring's p-tap |
| `check_metal1_gap.patch` | `tests/test_checks.py` on both kits | The ring check, on a 5 nm slit across the comparator's substrate ring's metal 1 |
| `check_shield_gap.patch` | `tests/test_checks.py` | The shield check, on a 5 nm slit across one shield wire of the shielded route |
| `check_shield_short.patch` | `tests/test_checks.py` | The shield check, on a shield wire that stops 1 µm before the end of its path |

The tests apply their patches to a copy of `tubcap/` and `cells/` under pytest's temporary folder, and `signoff` applies its own to a copy of the project. The other faults of the plan are rows of `signoff/pending`.
