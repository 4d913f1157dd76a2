# attune-srpl

attune-srpl is a cell library for IHP SG13G2 built on swing-restored pass-transistor logic (SRPL). Each cell is generated from a topology and a size table (sizes/CELL.toml) on the project's own 3.36 um row template (template.toml). The circuit technique follows "A Swing Restored Pass-Transistor Logic-Based Multiply and Accumulate Circuit for Multimedia Applications" (Parameswar, Hara and Sakurai, IEEE JSSC 1996).

## Set-up

Python 3.12 is needed (klayout-pex requires it) and PDK_ROOT must point at a folder that holds ihp-sg13g2.

    make         # builds every cell that exists
    make test    # unit tests, as run by .ci/run

## Tools

The sign-off command `signoff` must be installed. Only SIGNOFF PASS, its last line, is signed off. Open items stand in signoff/pending.

## State

The package writes the schematics (cdl/) of attune_inv_x1, attune_tap and attune_srpl_xor2_x1 from their topologies and size tables, and the site abstract lef/attune_site.lef from template.toml. No cell layout is drawn yet, so no layout writer has run and `signoff run` is not yet part of CI. The switch-level model of the XOR2 pass network is checked against its Boolean function by the unit tests.

| cell | layout writer |
|---|---|
| attune_inv_x1 | not drawn yet |
| attune_tap | not drawn yet |
| attune_srpl_xor2_x1 | not drawn yet |
