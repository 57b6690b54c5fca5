#!/usr/bin/env bash
# Runs the speed study and prints its figures; scratch under build/speed
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
python=$root/.venv/bin/python
study=$here/study.py
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

# The last commit with the old ucml_buf, for its extracted netlist.
old=${OLD_COMMIT:-29e7b5d}

# study.py runs at most three ngspice processes at once, one thread each.
export OMP_NUM_THREADS=1

# DC at every corner of both limits files
"$python" "$study" --decks dc old v30 v33 v34 v35 v34_tail375 v34_switch4 \
    v34_pair3 v35_pair3 v34_pair2p5 v34_loads1p5

# tail current of the old and new mirrors at the diode's own drain voltage
"$python" "$study" --decks mirror old

# net capacitance and resistance, typ and slow
"$python" "$study" --decks nodes old v34 v34_drive2

# the lane and five FO3 stages on schematic devices, typ and slow
"$python" "$study" --decks lane old v34 v34_pair3 v34_drive2 v34_split v34_drive2_dly2 \
    v34_drive2_slowpath v33_drive2 v35_drive2
"$python" "$study" --decks fo3 old v34

# the same on the extracted ucml_buf and ucml_buf2
(cd "$root" && "$python" -m ucslices build ucml_buf && "$python" -m ucslices build ucml_buf2 \
    && signoff extract signoff/ucslices.toml ucml_buf ucml_buf2)
"$python" "$study" --decks lane,nodes --drawn "$root/build/extracted" --label drawn v34 v34_drive2
"$python" "$study" --decks fo3 --drawn "$root/build/extracted" --label drawn v34
"$python" "$study" --decks lane --drawn "$root/build/extracted" --bare --label drawn_bare v34 v34_drive2

# the old ucml_buf, built and extracted from its own commit
tree=$root/build/speed/old_tree
rm -rf "$tree"
mkdir -p "$tree"
git -C "$root" archive "$old" | tar -x -C "$tree"
(cd "$tree" && "$python" -m ucslices build ucml_buf && signoff extract signoff/ucslices.toml ucml_buf)
"$python" "$study" --decks lane,fo3 --drawn "$tree/build/extracted" --label drawn_old old
"$python" "$study" --decks lane --drawn "$tree/build/extracted" --bare --label drawn_old_bare old
