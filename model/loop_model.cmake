# ------------------------------------------------------------------------------------------------
# loop_model.cmake: loop model, its command line and tests
# ------------------------------------------------------------------------------------------------

if(POLICY CMP0144)
  cmake_policy(SET CMP0144 NEW)
endif()
find_package(verilator REQUIRED HINTS $ENV{VERILATOR_ROOT})

# a copy with a fault applied can stand in for the logic
set(RTL_DIR ${CMAKE_CURRENT_SOURCE_DIR}/../rtl CACHE PATH "folder of the logic's sources")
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
doctest_discover_tests(model_tests TEST_PREFIX "model: ")

# command line on the test set, and refusing a garbled one
set(TEST_CASES ${CMAKE_CURRENT_SOURCE_DIR}/../tests/cases)
add_test(NAME model_cli_step COMMAND fracn_model step --params ${TEST_CASES}/model_params.txt)
set_tests_properties(model_cli_step PROPERTIES PASS_REGULAR_EXPRESSION "step_settle_ns = [0-9.]+")
add_test(NAME model_cli_garbled COMMAND fracn_model step --params ${TEST_CASES}/model_params_garbled.txt)
set_tests_properties(model_cli_garbled PROPERTIES PASS_REGULAR_EXPRESSION "key lpf_r1 is not a finite number")

# agreement: a transistor peak twice the model's is 50% off, its settling time equal is 0% off
add_test(NAME model_cli_agree COMMAND fracn_model step --params ${TEST_CASES}/model_params.txt
         --transistor-peak-ps 104.146 --transistor-settle-ns 528)
set_tests_properties(model_cli_agree PROPERTIES
  PASS_REGULAR_EXPRESSION "agree_peak_pct = (50|49\\.99[0-9]*|50\\.00[0-9]*)\nagree_settle_pct = [0-9.]+e-[0-9]+\n")

# a garbled number on the command line is refused with the usage line, not a crash
add_test(NAME model_cli_garbled_option COMMAND fracn_model step --params ${TEST_CASES}/model_params.txt
         --transistor-peak-ps '51.078' --transistor-settle-ns 744)
set_tests_properties(model_cli_garbled_option PROPERTIES PASS_REGULAR_EXPRESSION "usage: fracn_model")
