#!/bin/sh
# stand-in for ngspice that writes the raw file of a run but no log
cp "${raw}" out.raw
