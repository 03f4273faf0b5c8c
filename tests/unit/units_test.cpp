#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "geom/shape.h"

using namespace tumo;

TEST(ToNm, ValuesOnTheGrid) {
    EXPECT_EQ(to_nm(0.42), 420);
    EXPECT_EQ(to_nm(0.415), 415);
    EXPECT_EQ(to_nm(2), 2000);
    EXPECT_EQ(to_nm(0), 0);
    EXPECT_EQ(to_nm(-0.005), -5);
    EXPECT_EQ(to_nm(20.2), 20200);
    EXPECT_EQ(to_nm(0.1 + 0.2), 300);
}

TEST(ToNm, ValuesOffTheGridAreRefused) {
    EXPECT_THROW(to_nm(0.4175), std::runtime_error);
    EXPECT_THROW(to_nm(0.421), std::runtime_error);
    EXPECT_THROW(to_nm(0.001), std::runtime_error);
    EXPECT_THROW(to_nm(0.0025), std::runtime_error);
    EXPECT_THROW(to_nm(-0.003), std::runtime_error);
    EXPECT_THROW(to_nm(0.4200001), std::runtime_error);
}

TEST(ToNm, ValuesThatAreNoLengthAreRefused) {
    EXPECT_THROW(to_nm(std::nan("")), std::runtime_error);
    EXPECT_THROW(to_nm(std::numeric_limits<double>::infinity()), std::runtime_error);
    EXPECT_THROW(to_nm(-std::numeric_limits<double>::infinity()), std::runtime_error);
    EXPECT_THROW(to_nm(1e7), std::runtime_error);
}

TEST(ToNm, MessageNamesTheValue) {
    try {
        to_nm(0.001, "--w");
        FAIL() << "0.001 um was accepted";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("--w"), std::string::npos) << e.what();
    }
}

TEST(Grid, OnGrid) {
    EXPECT_TRUE(on_grid(-5));
    EXPECT_TRUE(on_grid(0));
    EXPECT_FALSE(on_grid(-3));
    EXPECT_FALSE(on_grid(7));
}
