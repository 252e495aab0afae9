#!/bin/sh
# lays a signoff run's bench folders out as plot_datasheet.py reads them: RUNS/BENCH_CORNER/spec/BENCH/CORNER
src=$1; runs=$2
rm -rf "$runs"; mkdir -p "$runs"
for corner in tt ss ff fs sf; do
  mkdir -p "$runs/model_$corner/spec/model" "$runs/pulse_law_$corner/spec/pulse_law" "$runs/rnm_$corner/spec"
  ln -s "$src/spec/model/$corner" "$runs/model_$corner/spec/model/$corner"
  ln -s "$src/spec/pulse_law/$corner" "$runs/pulse_law_$corner/spec/pulse_law/$corner"
  ln -s "$src/spec/values.csv" "$runs/rnm_$corner/spec/values.csv"
done
