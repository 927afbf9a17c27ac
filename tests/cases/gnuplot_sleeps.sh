#!/bin/sh
# Stands in for gnuplot that never finishes
sleep 10
