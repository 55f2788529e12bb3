#include <catch2/catch_test_macros.hpp>
TEST_CASE("placeholder") { REQUIRE(true); }
