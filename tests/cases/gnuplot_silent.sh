#!/bin/sh
# Stands in for gnuplot that exits 0 and writes nothing
exit 0
