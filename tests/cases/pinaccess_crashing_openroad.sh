#!/bin/sh
# Stand-in for openroad that crashes
echo "[INFO ORD-0030] Using 1 thread(s)."
kill -SEGV $$
