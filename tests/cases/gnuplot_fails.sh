#!/bin/sh
# Stands in for gnuplot that stops on an error in its script
echo "\"$1\" line 1: unknown or ambiguous terminal type" >&2
exit 1
