# A README with the crossings markers

<!-- crossings table: written by python3 -m tubcap.crossings in make crossings; edit the generator, not the table -->
an old table
<!-- end of crossings table -->

After the table.
