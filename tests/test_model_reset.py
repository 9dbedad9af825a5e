import re
from pathlib import Path

from model import loop as L

RTL = Path(__file__).resolve().parent.parent / "rtl"


def reset_block(text):
    """The assignments of config_regs' configuration flops under !rst_n."""
    start = text.index("// Configuration\n    always_ff")
    body = text[start:text.index("end else if (accept)", start)]
    return {name: int(value, 16 if base == "h" else 2 if base == "b" else 10)
            for name, base, value in re.findall(r"(\w+)\s*<=\s*\d+'s?([bdh])([0-9A-Fa-f_]+);", body)}


def top_dither_bits():
    text = (RTL / "akeclk_top.sv").read_text()
    found = re.findall(r"parameter\s+int\s+DITHER_BITS\s*=\s*(\d+)", text)
    assert len(found) == 1, "akeclk_top has no single DITHER_BITS"
    return int(found[0])


def test_reset_block_is_read():
    values = reset_block((RTL / "config_regs.sv").read_text())
    assert {"dither_en", "cancel_en", "estimate_gt", "gt_code", "frac"} <= set(values)
    assert values["frac"] == 0xA00000


def test_model_settings_are_the_logic_reset_configuration():
    values = reset_block((RTL / "config_regs.sv").read_text())
    settings = L.Settings()
    width = top_dither_bits() if values["dither_en"] else 0
    assert settings.modulator_dither_bits == width
    assert L.DITHER_BITS == top_dither_bits()
    assert settings.cancel == ("fir" if values["cancel_en"] else "off")
    # the model's cold start always estimates g_T, from the code the logic holds until then
    assert values["estimate_gt"] == 1
    assert settings.gt_default == values["gt_code"]


def test_closed_loop_bench_runs_the_top_width():
    text = (RTL / "tb" / "tb_core_loop.sv").read_text()
    found = re.findall(r"localparam\s+int\s+DITHER_BITS\s*=\s*(\d+)", text)
    assert found == [str(top_dither_bits())]
