import re

import pytest

from heavyoxide.liberty import parse
from heavyoxide.verilog import VerilogError, specify, with_specify

LIBERTY = """
library (heavyoxide_tt) {
  cell (hvd_pch) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "EVAL";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1"); index_2 ("0.05, 0.25, 1");
          values ("0.01, 0.02, 0.03", "0.04, SETUP_RISE, 0.06", "0.07, 0.08, 0.09");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1"); index_2 ("0.05, 0.25, 1");
          values ("0.11, 0.12, 0.13", "0.14, SETUP_FALL, 0.16", "0.17, 0.18, 0.19");
        }
      }
      timing () {
        related_pin : "EVAL";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1"); index_2 ("0.05, 0.25, 1");
          values ("0, 0, 0", "0, HOLD_RISE, 0", "0, 0, 0");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1"); index_2 ("0.05, 0.25, 1");
          values ("0, 0, 0", "0, HOLD_FALL, 0", "0, 0, 0");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "EVAL & A";
      timing () {
        related_pin : "EVAL";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.1, 0.25"); index_2 ("0.008, 0.025");
          values ("0.1, 0.2", "0.3, 0.321");
        }
        cell_rise (delay_template) {
          index_1 ("0.1, 0.25"); index_2 ("0.008, 0.025");
          values ("0.4, 0.5", "0.6, 0.213");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.25"); index_2 ("0.008, 0.025");
          values ("0.4, 0.5", "0.6, 0.207");
        }
      }
    }
  }
}
"""
LIMITS = {"SETUP_RISE": "0.031", "SETUP_FALL": "0.152", "HOLD_RISE": "0.078", "HOLD_FALL": "0.044"}
MODEL = """// Footed domino buffer
module hvd_pch (A, EVAL, Y);
  input A;
  input EVAL;
  output Y;

  assign Y = EVAL & A;
endmodule
"""


def cell(text=LIBERTY, **limits):
    for name, value in dict(LIMITS, **limits).items():
        text = text.replace(name, value)
    return parse(text).one("cell", "hvd_pch")


def block(**limits):
    return specify(cell(**limits), "lib/heavyoxide_tt.lib")


# SPECIFY BLOCK
def test_delays_rise_first_then_fall():
    lines = block().splitlines()
    assert "    (EVAL => Y) = (0.213, 0.321);" in lines
    assert "    (A => Y) = 0.207;" in lines


def test_setup_and_hold_by_edge_of_the_data_pin():
    lines = block().splitlines()
    assert "    $setup(posedge A, posedge EVAL, 0.031);" in lines
    assert "    $setup(negedge A, posedge EVAL, 0.152);" in lines
    assert "    $hold(negedge EVAL, posedge A, 0.078);" in lines
    assert "    $hold(negedge EVAL, negedge A, 0.044);" in lines


def test_block_names_its_source():
    lines = block().splitlines()
    assert lines[0] == "  // SPECIFY, written by heavyoxide/verilog.py from lib/heavyoxide_tt.lib"
    assert lines[1] == "  specify" and lines[-1] == "  endspecify"


def test_limits_are_not_negative():
    limits = re.findall(r"\$(?:setup|hold)\(.*, (\S+)\);", block(SETUP_FALL="-0.098", HOLD_FALL="-1.5"))
    assert limits and all(float(limit) >= 0 for limit in limits)


def test_timing_without_related_pin_fails():
    text = LIBERTY.replace('related_pin : "A";', "", 1)
    with pytest.raises(VerilogError, match="no related_pin"):
        specify(cell(text), "lib/heavyoxide_tt.lib")


def test_table_without_the_quoted_point_fails():
    text = LIBERTY.replace('index_2 ("0.008, 0.025");\n          values ("0.4, 0.5", "0.6, 0.207")',
                           'index_2 ("0.03, 0.07");\n          values ("0.4, 0.5", "0.6, 0.207")')
    with pytest.raises(VerilogError, match="at 0.25 and 0.025 lies outside"):
        specify(cell(text), "lib/heavyoxide_tt.lib")


def test_quoted_point_between_loads_is_interpolated():
    # 0.6 + (0.207 - 0.6) * (0.025 - 0.008) / (0.07 - 0.008) = 0.49224
    text = LIBERTY.replace('index_2 ("0.008, 0.025");\n          values ("0.4, 0.5", "0.6, 0.207")',
                           'index_2 ("0.008, 0.07");\n          values ("0.4, 0.5", "0.6, 0.207")')
    assert "(A => Y) = 0.492;" in specify(cell(text), "lib/heavyoxide_tt.lib")


def test_unknown_timing_type_fails():
    text = LIBERTY.replace("timing_type : hold_falling;", "timing_type : recovery_rising;")
    with pytest.raises(VerilogError, match="recovery_rising"):
        specify(cell(text), "lib/heavyoxide_tt.lib")


# MODEL WITH ITS BLOCK
def test_block_goes_before_endmodule_once():
    once = with_specify(MODEL, block())
    assert once.count("  specify\n") == 1 and once.endswith("  endspecify\nendmodule\n")
    assert once.startswith(MODEL.replace("endmodule\n", ""))
    assert with_specify(once, block()) == once


def test_new_block_replaces_the_old_one():
    updated = with_specify(with_specify(MODEL, block()), block(SETUP_RISE="0.040"))
    assert updated == with_specify(MODEL, block(SETUP_RISE="0.040"))
    assert "0.031" not in updated


def test_model_with_two_modules_fails():
    with pytest.raises(VerilogError, match="exactly one endmodule"):
        with_specify(MODEL + MODEL.replace("hvd_pch", "hvd_other"), block())


def test_negative_middle_is_raised_to_zero():
    assert "    $setup(negedge A, posedge EVAL, 0.000);" in block(SETUP_FALL="-0.098").splitlines()


def test_check_negative_over_its_whole_table_is_left_out():
    text = LIBERTY.replace('"0, 0, 0", "0, HOLD_FALL, 0", "0, 0, 0"', '"-1.5, -1.5, -1.5", "-1.5, HOLD_FALL, -1.5", "-1.5, -1.5, -0.001"')
    lines = specify(cell(text, HOLD_FALL="-1.5"), "lib/heavyoxide_tt.lib").splitlines()
    assert "    // no $hold of negedge A: negative over the whole table" in lines
    assert not any("$hold(negedge EVAL, negedge A" in line for line in lines)


def test_check_with_one_entry_at_zero_stays():
    text = LIBERTY.replace('"0, 0, 0", "0, HOLD_FALL, 0", "0, 0, 0"', '"-1.5, -1.5, -1.5", "-1.5, HOLD_FALL, -1.5", "-1.5, -1.5, 0"')
    lines = specify(cell(text, HOLD_FALL="-1.5"), "lib/heavyoxide_tt.lib").splitlines()
    assert "    $hold(negedge EVAL, negedge A, 0.000);" in lines


def test_nochange_carries_the_signed_setup_and_hold_of_each_edge():
    lines = block(SETUP_FALL="-0.098", HOLD_RISE="-0.078").splitlines()
    assert "    $nochange(posedge EVAL, posedge A, 0.031, -0.078);" in lines
    assert "    $nochange(posedge EVAL, negedge A, -0.098, 0.044);" in lines


def test_setup_without_hold_fails():
    start = LIBERTY.index("      timing () {\n        related_pin : \"EVAL\";\n        timing_type : hold_falling;")
    end = LIBERTY.index("    pin (Y)")
    text = LIBERTY[:start] + "    }\n" + LIBERTY[end:]
    with pytest.raises(VerilogError, match="without hold"):
        specify(cell(text), "lib/heavyoxide_tt.lib")
