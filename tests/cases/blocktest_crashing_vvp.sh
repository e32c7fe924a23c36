#!/bin/sh
# Stand-in for vvp that crashes
echo "blocktest case: reset with a DISC pulse inside it"
kill -SEGV $$
