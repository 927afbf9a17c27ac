#!/bin/sh
# Stands in for gnuplot that leaves an empty file at the script's output
output=$(sed -n 's/^set output "\(.*\)"$/\1/p' "$1")
: > "$output"
