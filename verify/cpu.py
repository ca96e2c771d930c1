import resource
import subprocess
import sys
import time

# usage: cpu.py OUTPUT COMMAND...; copies the command's output into OUTPUT and adds its CPU time,
# which counts every process the command waited for


def main():
    output, command = sys.argv[1], sys.argv[2:]
    start = time.monotonic()
    process = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = process.stdout
    text += f"command = {' '.join(command)}\n"
    text += f"exit_status = {process.returncode}\n"
    text += f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}\n"
    text += f"wall_seconds = {time.monotonic() - start:.0f}\n"
    with open(output, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    sys.exit(process.returncode)


if __name__ == "__main__":
    main()
