#!/bin/sh
# Stands in for yosys-abc that stops with the text of ABC_FAKE_ERROR
printf '%s' "$ABC_FAKE_ERROR" >&2
exit 1
