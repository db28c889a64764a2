# A garbled ring table line could be read as an unknown code

Icarus $sscanf with %d accepts "x" and returns an unknown value, so a
damaged period table could load without an error.

Fix. ring_model.sv requires exactly two fields with no trailing text, a
known code in order and a positive period, and stops with an error
otherwise.
