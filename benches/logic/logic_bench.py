# ==============================================================================
# logic_bench.py  cocotb run of the logic with the model answering
# ==============================================================================
import collections
import json
import os
import tomllib
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, RisingEdge, Timer

from biaxo import harness, model

CK125_PS = 8000
RESET_CYCLES = 20
AFTER_RESET_CYCLES = 16
POLL_WORDS = 32
SETTINGS_CYCLES = 256
# The detector answers for the duty code and swap of 25 answers (200 ns)
# before, the longest that its decision may take to follow a change.
DETECTOR_DELAY = 25

# packed as in biaxo_bench.sv, most significant first
TX_CODES = (("edge", 2), ("tail_trim", 6), ("cmp_trim", 6), ("post", 6), ("a0", 6), ("a1", 6),
            ("b0", 6), ("b1", 6))
RX_CODES = (("vref", 5), ("duty", 6), ("trim_even", 6), ("trim_odd", 6), ("trim_err", 6),
            ("threshold", 7))
FLAGS = (("swap", 1), ("cal", 1), ("cmp_cal", 1), ("lock", 1), ("done", 1), ("busy", 1),
         ("step", 4))
TRIMS = ("tail_trim", "cmp_trim", "trim_even", "trim_odd", "trim_err", "duty", "vref")


def unpack(value, fields):
    out = {}
    for name, width in reversed(fields):
        out[name] = value & ((1 << width) - 1)
        value >>= width
    return out


def pack(bits):
    value = 0
    for k, bit in enumerate(bits):
        value |= int(bit) << k
    return value


class ChangeTrace:
    """Values of some codes at each UI where one of them changed."""

    def __init__(self, names):
        self.names = names
        self.rows = []
        self.last = None

    def add(self, ui, codes):
        row = tuple(codes[name] for name in self.names)
        if row != self.last:
            self.rows.append((ui,) + row)
            self.last = row

    def table(self):
        columns = list(zip(*self.rows)) if self.rows else [()] * (len(self.names) + 1)
        return {name: list(column) for name, column in zip(("ui",) + self.names, columns)}


class Bench:
    def __init__(self, dut, settings):
        self.dut = dut
        self.settings = settings
        options = settings["options"]
        params = model.load_params(settings["params"])
        self.lane = model.Lane(params, coupling=options["coupling"],
                               duty_in_pct=options["duty_in_pct"], seed=options["seed"],
                               comparator_offset_mv=options["comparator_offset_mv"],
                               sampler_offset_mv=options["sampler_offset_mv"],
                               duty_trip_pct=options["duty_trip_pct"],
                               duty_sense=options["duty_sense"])
        self.neighbours = harness.Neighbours()
        self.registers = tomllib.loads(Path(settings["registers"]).read_text())

        self.codes = None
        self.flags = None
        self.words = 0
        self.started = False
        self.ended = Event()
        self.counted = Event()
        self.counting = False
        self.count_target = 0
        self.line_errors = 0
        self.line_bits = 0
        self.mode_words = {}
        self.trace = ChangeTrace(harness.TRACED)
        self.trims = ChangeTrace(TRIMS)
        self.detector = ChangeTrace(("duty", "swap"))
        self.held = collections.deque(maxlen=DETECTOR_DELAY + 1)
        self.steps = []
        self.modes = []
        self.start_uis = []
        self.start_registers = []
        self.stop_ui = None
        self.limit_reached = False

    # --------------------------------------------------------------------------
    # Register bus on the RX word clock
    # --------------------------------------------------------------------------
    def address(self, name, side="rx"):
        for register in self.registers[side]:
            if register["name"] == name:
                return register["address"]
        raise harness.HarnessError(f"no {side} register {name}")

    def field(self, register_name, field_name):
        for register in self.registers["rx"]:
            if register["name"] == register_name:
                for field in register["fields"]:
                    if field["name"] == field_name:
                        high, _, low = field["bits"].partition(":")
                        return int(low or high), int(high)
        raise harness.HarnessError(f"no field {register_name}.{field_name}")

    async def write(self, name, value):
        dut = self.dut
        await RisingEdge(dut.rx_ck125)
        dut.bus_addr.value = self.address(name)
        dut.bus_wdata.value = int(value)
        dut.bus_we.value = 1
        await RisingEdge(dut.rx_ck125)
        dut.bus_we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.rx_ck125)
        dut.bus_addr.value = address
        dut.bus_re.value = 1
        await RisingEdge(dut.rx_ck125)
        dut.bus_re.value = 0
        await RisingEdge(dut.rx_ck125)
        return dut.bus_rdata.value.to_unsigned()

    async def pulse(self, field):
        low, _ = self.field("CONTROL", field)
        await self.write("CONTROL", 1 << low)

    # --------------------------------------------------------------------------
    # Reset and unknown outputs
    # --------------------------------------------------------------------------
    def outputs(self):
        return {name: str(getattr(self.dut, name).value)
                for direction, _, name in self.settings["ports"] if direction == "output"}

    async def reset(self):
        self.dut.rst_n.value = 0
        await Timer(RESET_CYCLES * CK125_PS, unit="ps")
        held = self.outputs()
        self.dut.rst_n.value = 1
        await Timer(AFTER_RESET_CYCLES * CK125_PS, unit="ps")
        released = self.outputs()
        return [held, released]

    # --------------------------------------------------------------------------
    # Model answering every TX word
    # --------------------------------------------------------------------------
    def sample_codes(self):
        dut = self.dut
        codes = unpack(dut.tx_codes.value.to_unsigned(), TX_CODES)
        codes.update(unpack(dut.rx_codes.value.to_unsigned(), RX_CODES))
        self.flags = unpack(dut.flags.value.to_unsigned(), FLAGS)
        codes["cal"] = self.flags["cal"]
        codes["swap"] = self.flags["swap"]
        self.codes = codes

    async def answer(self):
        dut = self.dut
        edge = RisingEdge(dut.tx_ck250)
        limit = 2 * self.settings["options"]["max_cycles"]
        self.sample_codes()
        while True:
            await edge
            # reads after the edge give the word that tx_ser takes at it
            self.words = dut.tx_words.value.to_unsigned()
            ui = harness.WORD * self.words
            victim = [int(bit) for bit in format(dut.ser_d.value.to_unsigned(), "08b")[::-1]]

            if self.words % 2 == 0:
                self.sample_codes()
                codes, flags = self.codes, self.flags
                dut.cmp_dec.value = self.lane.comparator(codes["tail_trim"], codes["cmp_trim"],
                                                         flags["cmp_cal"])
                self.held.append((codes["duty"], codes["swap"]))
                if len(self.held) == self.held.maxlen:
                    dut.duty_q.value = self.lane.duty_detector(*self.held[0])
                self.detector.add(ui, codes)
                self.trace.add(ui, codes)
                # the trims trace follows the engines' codes, not the pins
                self.trims.add(ui, dict(codes, tail_trim=dut.tail_register.value.to_unsigned()))
                if not self.steps or self.steps[-1][1] != flags["step"]:
                    self.steps.append((ui, flags["step"]))
                if self.words % POLL_WORDS == 0:
                    self.poll(flags)

            mode, a, b = self.neighbours.word(victim)
            if not self.modes or self.modes[-1][1] != mode:
                self.modes.append((ui, mode))
            self.mode_words[mode] = self.mode_words.get(mode, 0) + 1
            data, error = self.lane.word(victim, a, b, self.codes)
            dut.model_d.value = pack(data)
            dut.model_e.value = pack(error)

            if self.counting and mode == "prbs7":
                self.line_errors += int(np.count_nonzero(np.array(data) != np.array(victim)))
                self.line_bits += harness.WORD
                if self.line_bits >= self.count_target:
                    self.counted.set()

            if self.words >= limit:
                self.limit_reached = True
                self.ended.set()
                self.counted.set()

    # --------------------------------------------------------------------------
    # STOP in a duty search
    # --------------------------------------------------------------------------
    async def stop_in_search(self, search):
        """STOP once the named duty search has stepped STOP_CODES codes from 32."""
        dut = self.dut
        swap = harness.SEARCHES.index(search)
        duty_step = self.settings["states"]["S_DUTY"]
        begun = False
        while True:
            await RisingEdge(dut.rx_ck125)
            flags = unpack(dut.flags.value.to_unsigned(), FLAGS)
            if flags["step"] != duty_step or flags["swap"] != swap:
                continue
            code = unpack(dut.rx_codes.value.to_unsigned(), RX_CODES)["duty"]
            begun = begun or code == harness.MID_CODE
            if begun and abs(code - harness.MID_CODE) >= harness.STOP_CODES:
                break
        self.stop_ui = harness.WORD * dut.tx_words.value.to_unsigned()
        await self.pulse("STOP")

    def poll(self, flags):
        if flags["busy"]:
            self.started = True
        if self.started and (flags["done"] or not flags["busy"]):
            self.ended.set()

    # --------------------------------------------------------------------------
    # Results
    # --------------------------------------------------------------------------
    async def status(self):
        values = {}
        for register in self.registers["rx"]:
            if register["access"] != "pulse":
                values[register["name"]] = await self.read(register["address"])
        status = {}
        for name in ("STATE", "PASSED", "STATUS", "STATUS2", "DUTY_SEARCH"):
            for field in next(r for r in self.registers["rx"] if r["name"] == name)["fields"]:
                status[f"{name}.{field['name']}"] = bits_of(values[name], field["bits"])
        for field in next(r for r in self.registers["tx"] if r["name"] == "STATUS")["fields"]:
            status[f"TX_STATUS.{field['name']}"] = bits_of(values["TX_STATUS"], field["bits"])
            status[f"tx_status.{field['name']}"] = bits_of(self.dut.tx_status.value.to_unsigned(),
                                                           field["bits"])
        return values, status

    def result(self, unknown_samples, registers=None, status=None, errors=None, bits=None):
        self.sample_codes()
        return {
            "case":          self.settings["case"],
            "options":       self.settings["options"],
            "complete":      not self.limit_reached and status is not None,
            "limit_reached": self.limit_reached,
            "words":         self.words,
            "outputs":       unknown_samples,
            "codes":         {name: self.codes[name] for name in model.CODE_NAMES},
            "flags":         self.flags,
            "tx_status":     self.dut.tx_status.value.to_unsigned(),
            "registers":     registers or {},
            "status":        status or {},
            "errors":        errors,
            "bits":          bits,
            "line_errors":   self.line_errors,
            "line_bits":     self.line_bits,
            "mode_words":    self.mode_words,
            "trace":         self.trace.table(),
            "trims":         self.trims.table(),
            "detector":      self.detector.table(),
            "steps":         self.steps,
            "modes":         self.modes,
            "start_uis":     self.start_uis,
            "start_registers": self.start_registers,
            "stop_ui":       self.stop_ui,
        }


def bits_of(value, bits):
    high, _, low = bits.partition(":")
    low = int(low or high)
    return (value >> low) & ((1 << (int(high) - low + 1)) - 1)


def save(folder, result):
    (Path(folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")


@cocotb.test()
async def logic_case(dut):
    settings = json.loads(Path(os.environ["BIAXO_CASE"]).read_text())
    folder = Path(os.environ["BIAXO_CASE"]).parent
    bench = Bench(dut, settings)
    options = settings["options"]

    samples = await bench.reset()
    if settings["case"] == "reset":
        save(folder, bench.result(samples, {}, {}))
        return

    cocotb.start_soon(bench.answer())
    for name, value in options["registers"].items():
        await bench.write(name, value)
    if settings["steps"] is not None:
        await bench.write("STEPS", settings["steps"])

    # the relay copies the TX settings in turn, so they reach the TX before the start
    await Timer(SETTINGS_CYCLES * CK125_PS, unit="ps")
    if options["stop_in_search"]:
        cocotb.start_soon(bench.stop_in_search(options["stop_in_search"]))

    # each further START follows the end of the sequence before
    for run in range(options["starts"]):
        if run:
            bench.started = False
            bench.ended = Event()
        if options["starts"] > 1:
            bench.start_registers.append((await bench.status())[0])
        bench.start_uis.append(harness.WORD * dut.tx_words.value.to_unsigned())
        await bench.pulse("START")
        await bench.ended.wait()
        if bench.limit_reached:
            break

    errors = bits = None
    if bench.flags["done"] and not bench.limit_reached and settings["case"] == "bringup":
        await bench.pulse("CLEAR")
        bench.count_target = options["data_bits"]
        bench.counting = True
        await bench.counted.wait()
        await bench.pulse("SNAPSHOT")
        registers, _ = await bench.status()
        errors = registers["ERRORS_LOW"] | registers["ERRORS_HIGH"] << 16
        bits = registers["BITS_LOW"] | registers["BITS_HIGH"] << 16
        bench.counting = False

    registers, status = await bench.status()
    save(folder, bench.result(samples, registers, status, errors, bits))
    assert not bench.limit_reached, f"no end of the sequence within {options['max_cycles']} cycles"
