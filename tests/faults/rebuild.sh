#!/usr/bin/env bash
# Rebuilds build/nadir in a signoff fault copy of the project, and the test
# programs named as arguments, such as change_deck_test. The copy takes
# build/ccache along with the build folder, and paths are hashed relative to
# the copy's root, so only sources that the patch changed are compiled.
set -euo pipefail
export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD CCACHE_LOGFILE=$PWD/build/ccache.log
rm -rf build/cmake build/ccache.log
testing=OFF
[ $# -gt 0 ] && testing=ON
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=$testing -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
cmake --build build/cmake -j 2 --target nadir "$@"

# Each compile and whether the cache served it
awk -v root="$PWD/" '
  / Source file: / {
    file = $NF
    if (index(file, root) == 1) file = substr(file, length(root) + 1)
    sub(/^(\.\.\/)+/, "", file)
    source[$2] = file
  }
  / Result: (cache_miss|direct_cache_hit|preprocessed_cache_hit)$/ { print "ccache " $NF ": " source[$2] }
' build/ccache.log | sort
echo "ccache: $(grep -c ' Result: cache_miss$' build/ccache.log) compiled, $(grep -Ec ' Result: (direct|preprocessed)_cache_hit$' build/ccache.log) from the cache"
