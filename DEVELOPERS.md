# Developers' notes

## Locked files

The specification is locked. Its files are copied unchanged from the shared lock folder, which sits beside the project's root, with

    rsync -rl --exclude pending ../shared/lock/ .

and the copies are committed and never edited. `signoff lock` compares them. The locked pending list is not copied: the project's `signoff/pending` may drop or narrow its rows and adds only rows of its own or rows whose reason starts with 'tool:'.

## Work

Every figure not met and every part of the pieplace architecture not built yet stands in `signoff/pending`, a row each, with its reason. A row is removed once nothing under it fails. The project's own rows of the primitive cells are named after their cell or primitive (n_bias_*, n_stack_*, p_stack_*, mirror_*, stack_*), the only names that the locked list lets `signoff/pending` hold under `primitives:spec:`. `signoff lock` fails on a new row that no pattern of the locked list covers (`opamp:*`, `oscillator:*`, `pieplace:*` and the primitive rows above). A check that can't run fails. Faults are patches under `tests/faults/` whose first lines say that they are deliberate test bugs. Test inputs written here are in `tests/cases/`, files from elsewhere in `tests/fixtures/`.

`make views` builds without checking, so that a fault aimed at a sign-off check reaches `signoff`. `make check` runs the library's own checkers. A fault that the checkers must catch is a `[[fault]]` whose command is `make check`, with the text its failing line prints.
