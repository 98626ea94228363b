from vestat.cli import main

main()
