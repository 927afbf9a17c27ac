#!/bin/sh
# Stands in for yosys-abc. Prints the text of ABC_FAKE_OUTPUT, and that of
# ABC_FAKE_ERROR on standard error, after ABC_FAKE_SLEEP seconds.
sleep "${ABC_FAKE_SLEEP:-0}"
printf '%s' "$ABC_FAKE_OUTPUT"
printf '%s' "$ABC_FAKE_ERROR" >&2
