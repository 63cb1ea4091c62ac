import cocotb


async def helper(dut):
    pass


@cocotb.test()
async def first_case(dut):
    await helper(dut)


@cocotb.test(timeout_time=10)
async def second_case(dut):
    await helper(dut)


async def not_a_case(dut):
    pass
