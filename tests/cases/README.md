# Test inputs

| File | What it is |
|---|---|
| `params_example.json` | hand-written model parameters with every key that `klorx/blocks.py` defines, for the parser and checks |
| `model_params.json` | a copy of `params_example.json` edited by hand (`clk_pd_delay_s` 362.6 ps, `int_cap_f` 1 pF) so that the model's loop locks at the eye centre, with `slicer_memory_v` at zero; the model and logic tests run on it, and tests of the memory set their own |
| `term_flip_typ.log` | an ngspice log of `klorx.term_replica.flip_code` at typ, cut to its analyses, for the log parser |
