# attune-srpl

attune-srpl is a cell library for IHP SG13G2 built on swing-restored pass-transistor logic (SRPL). Each cell is generated from a topology and a size table (sizes/CELL.toml) on the project's own 3.36 um row template (template.toml). The circuit technique follows "A Swing Restored Pass-Transistor Logic-Based Multiply and Accumulate Circuit for Multimedia Applications" (Parameswar, Hara and Sakurai, IEEE JSSC 1996).

## Set-up

Python 3.12 is needed (klayout-pex requires it) and PDK_ROOT must point at a folder that holds ihp-sg13g2.

    make         # builds every cell that exists
    make test    # unit tests, as run by .ci/run

## Tools

The sign-off command `signoff` must be installed. Only SIGNOFF PASS, its last line, is signed off. Open items stand in signoff/pending.

## Layout writers

Each size table names the writer that draws its cell. `make` draws every cell into build/ and prints which writer drew it, and `make views` copies the built CDL, LEF and Verilog over the committed ones and rewrites the table below.

<!-- writer table: written by attune views -->
| cell | layout writer | why | area (um2) |
|---|---|---|---|
| attune_inv_x1 | pdkmaster | PDKMaster drew every device of the cell | 4.84 |
| attune_tap | pdkmaster | PDKMaster drew every device of the cell | 1.61 |
| attune_srpl_xor2_x1 | pdkmaster | PDKMaster drew every device of the cell | 19.35 |
<!-- end of writer table -->
