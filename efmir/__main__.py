from efmir.cli import main

main(prog_name="efmir")
