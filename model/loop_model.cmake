# ------------------------------------------------------------------------------------------------
# loop_model.cmake: loop model, its command line and tests
# ------------------------------------------------------------------------------------------------

find_package(verilator REQUIRED HINTS $ENV{VERILATOR_ROOT})

set(RTL_DIR ${CMAKE_CURRENT_SOURCE_DIR}/../rtl)
set(RTL_SOURCES
  ${RTL_DIR}/fracn_rst_sync.sv  ${RTL_DIR}/fracn_sync.sv    ${RTL_DIR}/fracn_handshake.sv
  ${RTL_DIR}/fracn_divcount.sv  ${RTL_DIR}/fracn_watchdog.sv ${RTL_DIR}/fracn_apb.sv
  ${RTL_DIR}/fracn_seq.sv       ${RTL_DIR}/fracn_pump.sv    ${RTL_DIR}/fracn_mash.sv
  ${RTL_DIR}/fracn_ptr.sv       ${RTL_DIR}/fracn_logic.sv)

# ------------------------------------------------------------------------------------------------
# Model library
# ------------------------------------------------------------------------------------------------

add_library(fracnmodel STATIC
  params.cpp
  loop_model.cpp
  logic_verilated.cpp
  analysis.cpp)
target_include_directories(fracnmodel PUBLIC ${CMAKE_CURRENT_SOURCE_DIR})
target_link_libraries(fracnmodel PUBLIC fracnmeasure)
verilate(fracnmodel
  SOURCES     ${RTL_SOURCES}
  TOP_MODULE  fracn_logic
  PREFIX      Vfracn_logic
  VERILATOR_ARGS -Wno-fatal -O2)

# ------------------------------------------------------------------------------------------------
# Command line and tests
# ------------------------------------------------------------------------------------------------

add_executable(fracn_model tools/fracn_model.cpp)
target_link_libraries(fracn_model PRIVATE fracnmodel)

add_executable(model_tests tests/model_tests.cpp)
target_link_libraries(model_tests PRIVATE fracnmodel doctest::doctest)
target_compile_definitions(model_tests PRIVATE
  TEST_PARAMS="${CMAKE_CURRENT_SOURCE_DIR}/../tests/cases/model_params.txt"
  TEST_CASES="${CMAKE_CURRENT_SOURCE_DIR}/../tests/cases")
add_test(NAME model_tests COMMAND model_tests)
