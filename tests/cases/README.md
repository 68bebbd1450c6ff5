# tests/cases

The tests' own inputs go here. The corner headers are built by tests/conftest.py from
PDK_ROOT, so that no machine path is committed.

| file | use |
|---|---|
| cap_array_parasitic.spice | cap_array with wiring capacitors placed by hand, whose parasitic sums its header gives |
| spec_empty.yaml | stage specification with its banner and no keys |
| spec_list.yaml | stage specification written as a list, not a mapping |
| spec_garbled.yaml | stage specification with an unclosed bracket, not YAML |
| spec_duplicate_key.yaml | stage specification with target_gain given twice, both values valid |
| spec_text_number.yaml | stage specification whose sample rate 5e6 YAML 1.1 reads as text |
| sg13_hv_tt_subset.csv | grid points of the tt tables of sg13_hv_nmos and sg13_hv_pmos, written by `python -m arcsize.sizing.gmid subset`. Its first line names the kit key and the row count. |
| comparator_unbalanced_pair.spice | deliberate test bug: a 5 mV source in series with the gate of one comparator input device, added to a copy of latch_comparator.spice by the comparator bench test |
| comparator_decision_stage1.json | latch_comparator sizes of stage1 with its select load and vcm, and the rising and falling decision times that the comparator bench measured on the schematic at the six sizing corners |
